"""pad33's figures in its documents: the sections of sim/pad33/LATCHUP.md, docs/pad33.md and
docs/datasheet.md that the flow writes from the full search (never typed by hand).
"""
import olguard_sim
import pad33


def _latchup_text():
    lu = pad33.latchup_geom(pad33._cell_gds())
    fault = pad33.latchup_fault()
    g = lambda d: (f"{d['fingers']} fingers {d['w_um']:g} x {d['l_um']:g} um, teeth {'yes' if d['teeth'] else 'no'}"
                   f"{' (gap %.2f um)' % d['gap_um'] if d['teeth'] else ''}, nearest tie beside/beyond the array "
                   f"{', '.join('-' if x is None else f'{x:.2f}' for x in d['sides_um'])} um, outer ring "
                   f"{'yes' if d['outer_ring'] else 'no'}")
    rows = {(r["spacing_um"], k): r for k in ("nominal", "pessimistic") for r in lu[k]}
    holds = pad33.latchup([{"spacing": s, "assume": k, "temp": t} for (s, k) in rows for t in (27, 125)])
    out = [f"Measured on the drawn cell (verify/latchup_geom.py on `olguard gen pad33 --preset default`), "
           f"computed by `olguard hand --latchup-geom` (src/hand/measured.rs), simulated by sim/pad33/latchup.sp:",
           "", f"- n+ diode: {g(lu['n'])}", f"- p+ diode: {g(lu['p'])}",
           f"- drawn spacing {lu['cell_spacing_um']:g} um (rule minimum of its edges {lu['min_spacing_um']:g} um); "
           f"npn base (n+ finger to the nearest NWell) {lu['npn_base_um']:.2f} um; pwell link (p+ diode's NWell to "
           f"the nearest n+ finger) {lu['link_um']:.2f} um", "",
           "| spacing um | assumptions | Rw ohm | Rsub ohm | Rlink ohm | Router ohm | beta npn | V_hold 27 C | V_hold 125 C |",
           "|---|---|---|---|---|---|---|---|---|"]
    for (s, k), r in rows.items():
        v = {h["temp"]: h["v_hold"] for h in holds if h["spacing"] == s and h["assume"] == k}
        out.append(f"| {s:g} | {k} | {r['rw']:.1f} | {r['rsub']:.1f} | {r['rlink']:.0f} | "
                   f"{'open' if r['router'] >= 1e8 else '%.1f' % r['router']} | {r['beta_npn']:.2f} | "
                   f"{v[27]:.2f} | {v[125]:.2f} |")
    fg = fault["geometry"]
    out += ["", f"Planted fault \"taps moved away\" (in the layout: verify/latchup_geom.py --taps-away removes the primary "
            f"diodes' teeth, tie rings and outer rings; the wells are then tied only by the next part's ties): the reader "
            f"measures n+ diode {g(fg['n'])}; p+ diode {g(fg['p'])}; drawn spacing {fg['cell_spacing_um']:g} um. "
            f"At nominal assumptions its lowest holding voltage is **{fault['v_hold']:.2f} V** at spacing "
            f"{fault['spacing_um']:g} um, {fault['temp']} C (Rsub {fault['rsub']:.0f} ohm, Rw "
            f"{'open' if fault['rw'] >= 1e8 else '%.0f ohm' % fault['rw']}, beta npn {fault['beta_npn']:.1f}): "
            f"caught (limit > 3.3 V). At its own drawn spacing the npn base is {fg['npn_base_um']:.1f} um and it holds "
            f"{min(r['v_hold'] for r in fault['rows'] if abs(r['spacing_um'] - fg['cell_spacing_um']) < 1e-6):.2f} V."]
    return "\n".join(out)


def _rows_text(figs):
    import olguard_spec
    import worstcase

    spec = {k: r for k, r in olguard_spec.table().items() if r["block"] == "pad33"}
    cal = pad33.hbm_calibration()
    out = [f"HBM tester calibration (the bench's own network into a short, tt 27 C): {cal['hbm_v']} V gives "
           f"{cal['ipk_short_nominal']:.3f} A; the sign-off charges it to **{cal['v_charge']:.0f} V**, "
           f"{cal['ipk_short']:.3f} A into a short (the top of the JS-001 2 kV window, 1.48 A). "
           f"TLP: {pad33.ipk_target():.2f} A for 100 ns, 1 ns and 10 ns edges.", "",
           "| row | limit | view | worst | where | margin |", "|---|---|---|---|---|---|"]
    for r in worstcase.search([f for f in figs if f.key in spec], spec):
        f = r["worst"]
        out.append(f"| {r['key']} | {olguard_spec.limit_text(r['row'])} | {r['view']} | {f.value:.4g} {r['row']['unit']} | "
                   f"{f.label} | {r['margin']:+.3g} ({100 * r['margin'] / worstcase.band(r['row']):+.0f} %) |")
    return "\n".join(out)


def write(figs):
    """The flow-written sections: LATCHUP.md `flow`, docs/pad33.md `flow`, the datasheet's `pad33`."""
    import datasheet

    lu = _latchup_text()
    rows = _rows_text(figs)
    _, area = olguard_sim.gen("pad33", pad33.CELL_DIR, preset="default")
    head = f"Written by `make main` (py/pad33.py write_docs) from the full search; cell area {area:,.0f} um2."
    datasheet.replace_section("flow", head + "\n\n" + lu, pad33.LATCHUP_MD)
    datasheet.replace_section("flow", head + "\n\n" + rows + "\n\nLatch-up:\n\n" + lu, pad33.PAD33_MD)
    datasheet.replace_section("pad33", head + "\n\n" + rows)
