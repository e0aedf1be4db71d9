from concurrent.futures import ThreadPoolExecutor
import review

def one(corner):
    folder, text = review.run("base_" + corner, "base_divider.cir", corner)
    s, t, w, wave = review.summary(folder, text, [(0, 10), (10, 40), (40, 60)], "base_divider " + corner)
    row = review.run_study.evaluate(folder, text)
    table = review.per_cycle(t, w)
    lines = [s, "  run_study: pout %.2f eff %.1f jn %.3f hvb %.3f lv %.3f" % (row["pout_dbm"], row["drain_eff_pct"], row["junction_v"], row["hv_bulk_v"], row["lv_peak_v"])]
    for key in table:
        lines.append("  %-12s " % key + " ".join("%.2f" % v for v in table[key][:20]))
    return "\n".join(lines)

with ThreadPoolExecutor(3) as pool:
    for text in pool.map(one, ["tt", "ss_hot", "ff_cold"]):
        print(text)
