sg13prims catalog cells at DC: inverter switching thresholds and MOS array on-resistance

VDD vdd 0 {vdd}
VIN in 0 0
XTYP in out_typ vdd 0 inverter_typ
XMIN in out_min vdd 0 inverter_min

* The array conducts 50 mV from drain to source with its gate on the supply.
VDS drain 0 0.05
XMOS drain vdd 0 0 mosarray_typ

.dc VIN 0 {vdd} 1m

.meas dc vm_typ when v(out_typ)=v(in)
.meas dc vm_min when v(out_min)=v(in)
.meas dc ids find i(VDS) at=0
.meas dc threshold_typ_pct param='100*vm_typ/vdd'
.meas dc threshold_min_pct param='100*vm_min/vdd'
.meas dc ron_ohm param='-0.05/ids'

.end
