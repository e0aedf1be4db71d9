import decks

FOLDER = decks.HERE / "decks"
text = decks.save_currents(decks.base())

# SHORT STOPS WITH VPA PRESENT, P SWITCH HELD ON
for cycles in (1, 2, 5):
    deck = decks.gated_drive(text, [("p", 40.25, 40.25 + cycles, 1), ("n", 40.25, 40.25 + cycles, 0)])
    (FOLDER / ("miss_hold_p_%g.cir" % cycles)).write_text(decks.set_cycles(deck, 70))

# ABRUPT PHASE STEPS OF THE DRIVE
for shift in (0.03, 0.06, 0.125, 0.25, 0.4, -0.06, -0.125, -0.25, -0.4):
    (FOLDER / ("phase_step_%+g.cir" % shift)).write_text(decks.phase_step(text, 40, shift))

# SMOOTH PHASE RAMPS OF THE DRIVE
for name, (cycles, degrees) in {"phase_ramp_ref": (8, 0), "phase_ramp_90_in_4": (4, 90), "phase_ramp_90_in_8": (8, 90),
                                "phase_ramp_90_in_16": (16, 90), "phase_ramp_-90_in_8": (8, -90)}.items():
    (FOLDER / (name + ".cir")).write_text(decks.set_cycles(decks.phase_ramp(text, 40, cycles, degrees), 70))

# ISOLATION BOX WIDTH
for width in (11, 13, 14, 18, 20, 24):
    (FOLDER / ("box_w%d.cir" % width)).write_text(decks.set_param(decks.base(), "wbox", "%du" % width))

# VCAS RISING WITH VPA AND DRIVE PRESENT
for cycles in (10, 40, 100):
    deck = decks.replace_line(text, "VPA", "VPA vpa 0 {vpa}")
    deck = decks.replace_line(deck, "VCAS", "VCAS vcas 0 PWL(0 0 %.4fp 0 %.4fp {vcas})" % (
        5 * decks.PERIOD * 1e12, (5 + cycles) * decks.PERIOD * 1e12))
    (FOLDER / ("vcas_late_%d.cir" % cycles)).write_text(decks.set_cycles(deck, cycles + 50))

# MISMATCHED WELLS, WIDER VCAS SPAN
source = (FOLDER / "mm_split_vcas1.80.cir").read_text()
for vcas in (1.6, 1.65, 1.95, 2.0):
    (FOLDER / ("mm_split_vcas%.2f.cir" % vcas)).write_text(
        source.replace(".param vpa=1.2 vcas=1.8", ".param vpa=1.2 vcas=%g" % vcas))
