"""ref8 extracted re-simulation (issue 8 sign-off): the RC extraction of the generated layout
(ref8.extracted_dut(): verify/pex.py, kpex 2.5D mode RC, the npn13G2 array put back on its extracted
terminal nodes), wrapped with the schematic's ports, run through the same benches as the schematic
(py/ref8.py, with ref8.DUT switched to the extracted netlist) at the worst sets the last full
search recorded for the extracted view (spec/worst.csv), Monte Carlo with ref8.PEX_MC_N runs; and a
user's plain `.op` at every MOS corner, temperature and supply end. Each figure is printed beside
its spec row. Extraction runs once (60-140 s) and is reused while the layout and verify/pex.py are
unchanged."""
import re
import time

import pytest

import ref8
import worstcase



def _c(r):
    return f"{r['mos']}/{r['hbt']}/{r['res']} {r['temp']} C {r['vdd']} V"


@pytest.fixture(scope="module")
def ext():
    """The extracted DUT; ref8.DUT points at it for the module (the benches without a dut argument)."""
    t0 = time.monotonic()
    net = ref8.extracted_dut()
    text = net.read_text()
    lines = text.count("\n")
    n = {k: len(re.findall(rf"^{k}", text, re.M)) for k in ("X", "Rext", "Cext", "Xnpn", "Rnpn")}
    print(f"\nextraction: {ref8.extraction_summary()}; this call {time.monotonic() - t0:.1f} s "
          f"(reused if unchanged); {net}: {lines} lines, {len(text) / 1e6:.2f} MB, {n['X']} devices "
          f"({n['Xnpn']} npn put back, {n['Rnpn']} npn contact R), {n['Rext']} R, {n['Cext']} C")
    old = ref8.DUT
    ref8.DUT = net
    yield net
    ref8.DUT = old


def test_extracted_devices_match_schematic(ext):
    """pex.py fails on a device mismatch; here the table it wrote is checked again and printed."""
    rows = [l for l in ext.read_text().splitlines() if l.startswith("* devices ")]
    for l in rows:
        print(l)
    assert rows and not any("MISMATCH" in l for l in rows)
    # every device of the CDL: 25 MOS (as fingers), 36 npn13G2, 61 rppd
    tab = {l.split(":")[0]: l for l in rows}
    assert "(36, 0.0), extracted (36, 0.0)" in tab["* devices npn13g2 0.9 0.07 1"]
    assert "(61, 0.0), extracted (61, 0.0)" in tab["* devices rppd 1.0 18.27"]


def test_extracted_dc_equals_schematic_without_wiring(ext):
    """With every extracted wiring resistor shorted (1e-4 ohm; rppd postsim=0, the kit's full head
    resistance) the extracted netlist must give the schematic's currents: devices, sizes and
    connectivity are then the schematic's, and what is left is the wiring's effect."""
    short = ref8.OUT / "dut" / "ref8_pex_nowiring.sp"
    short.parent.mkdir(parents=True, exist_ok=True)
    out = []
    for l in ext.read_text().splitlines():
        if l.startswith(("Rext_", "Rred_", "Rnpn")):  # Rred_: the exactly reduced mesh (verify/rnet.py)
            t = l.split()
            t[3] = "1e-4"
            l = " ".join(t)
        out.append(l.replace("postsim=1", "postsim=0"))
    short.write_text("\n".join(out) + "\n")
    sch = ref8.op_point(ref8.TYP, dut=ref8.SCHEMATIC, tag="pex_sch_typ")
    zero = ref8.op_point(ref8.TYP, dut=short, tag="pex_nowiring_typ")
    full = ref8.op_point(ref8.TYP, dut=ext, tag="pex_ext_typ")
    dz = max(abs(a / b - 1) for a, b in zip(zero["i"], sch["i"])) * 100
    dw = max(abs(a / b - 1) for a, b in zip(full["i"], sch["i"])) * 100
    print(f"branch currents at {_c(sch)}: schematic {min(sch['i']) * 1e6:.4f}..{max(sch['i']) * 1e6:.4f} uA; "
          f"extracted, wiring shorted {min(zero['i']) * 1e6:.4f}..{max(zero['i']) * 1e6:.4f} uA (worst {dz:.3f} %); "
          f"extracted RC {min(full['i']) * 1e6:.4f}..{max(full['i']) * 1e6:.4f} uA (worst {dw:.3f} %: the wiring)")
    print(f"  Iq: schematic {sch['iq'] * 1e6:.3f}, shorted {zero['iq'] * 1e6:.3f}, RC {full['iq'] * 1e6:.3f} uA; "
          f"V(A) {sch['vce_q1']:.4f} / {zero['vce_q1']:.4f} / {full['vce_q1']:.4f} V")
    assert dz < 0.05
    assert dw < 2.0


@pytest.fixture(scope="module")
def ext_figs(ext):
    """Every bench at the worst sets the last full search recorded for the extracted view."""
    return ref8.figures("extracted", worstcase.short_plan("ref8", "extracted"))


@pytest.mark.parametrize("key", ["branch_current", "quiescent_current", "npn_vce", "tempco", "line_sensitivity",
                                 "startup_time", "branch_mismatch_3sigma", "brownout_recovery",
                                 "neighbour_disturbance", "compliance_headroom"])
def test_extracted_row_at_its_recorded_worst_set(ext_figs, key):
    assert worstcase.holds_all(ext_figs, key)


def test_extracted_netlist_converges_in_a_plain_op_at_every_corner(ext):
    """A user's plain `.op` on build/pex/ref8_pex.spice (sim/ref8/op.sp: no option, no nodeset, no
    initial condition), outputs held at 1.65 V, at every MOS corner, temperature and supply
    (3.0/3.3/3.6 V), HBT and RES typical: converges (ngspice's own gmin stepping, which the
    generated view needs as well, is printed), no NaN, eight branches within 3 % of each other and
    of the generated view's at the same point (a false solution lands elsewhere: issue 13 saw
    -1.68 mA and 7.6-9.8 uA), and the currents into the block add up (KCL: supply = ground +
    outputs). The wrapper ties every floating piece of the extraction (verify/pex.py float_ties)
    and names it in its header."""
    text = ext.read_text()
    assert "floating piece" in text or "Rtie_" not in text
    cs = [(m, "typ", "typ", t, v) for m in ref8.MOS for t in ref8.TEMPS for v in ref8.VDDS]
    rows = ref8._pmap(lambda c: ref8.op_point(c, dut=ext, tag=ref8._tag("plainop165", *c), vout=1.65), cs)
    gen = ref8.generated_dut()  # ref8.DUT is the extraction in this module
    sch = ref8._pmap(lambda c: ref8.op_point(c, dut=gen, tag=ref8._tag("plainop165", *c), vout=1.65), cs)
    bad = []
    for c, r, s in zip(cs, rows, sch):
        log = (ref8.run_dir("op", ref8._tag("plainop165", *c), ext) / "op.log").read_text(errors="replace").lower()
        help_ = [w for w in ("singular", "gmin stepping", "source stepping", "timestep too small") if w in log]
        dev = max(abs(a / b - 1) for a, b in zip(r["i"], s["i"])) * 100
        print(f"{_c(r)}: {min(r['i']) * 1e6:.3f}..{max(r['i']) * 1e6:.3f} uA, spread {r['median_dev_pct']:.3f} %, "
              f"vs generated view {dev:.3f} %{', solver: ' + ', '.join(help_) if help_ else ''}")
        if not all(5e-6 < i < 15e-6 for i in r["i"]) or r["median_dev_pct"] > ref8.MEDIAN_TOL_PCT or dev > 3:
            bad.append(c)
    assert not bad, bad
