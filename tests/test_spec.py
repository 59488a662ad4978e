"""The specification table: every row of the brief stays, each limit carries the brief's figure,
a revised limit carries its reason, and the hand figures written in it are the ones
`olguard hand` computes today."""
import json
import subprocess

import olguard_spec

BRIEF_ROWS = ["branch_current", "branch_mismatch_3sigma", "tempco", "line_sensitivity", "quiescent_current",
              "startup_time", "pad_leakage", "pad_capacitance", "reference_area"]
PAD_ROWS = ["hbm_gate_peak", "overshoot_clamp_current", "pnpn_holding_voltage", "npn_vce", "tlp_gate_peak", "esd_pad_peak",
            "esd_diode_density", "esd_clamp_density"]


def test_every_row_is_present_with_brief_figure():
    t = olguard_spec.table()
    for k in BRIEF_ROWS + PAD_ROWS:
        assert k in t, k
        assert t[k]["brief"].strip(), k
        assert t[k]["op"] in ("<", ">", "±"), k


def test_limit_cells_read_as_written():
    """A tolerance row reads `10 uA ± 15 %`, a one-sided one `< 5 nA`."""
    rows = olguard_spec.table()
    assert olguard_spec.limit_text(rows["branch_current"]) == "10 uA ± 15 %"
    for k, r in rows.items():
        text = olguard_spec.limit_text(r)
        assert text.count("±") <= 1 and r["unit"] in text, (k, text)


def test_revised_limits_have_a_reason():
    for k, r in olguard_spec.table().items():
        if "revised" in r["status"]:
            assert r["reason"].strip(), f"{k} revised without a reason"


def test_hand_figures_in_table_are_current(olguard):
    hand = json.loads(subprocess.run([olguard, "hand"], capture_output=True, text=True, check=True).stdout)
    for k, r in olguard_spec.table().items():
        if not r["hand_key"]:
            continue
        block, field = r["hand_key"].split(".")
        value = hand[block][field] * float(r["scale"])
        written = float(r["hand"])
        print(f"{k}: brief {r['brief']} | limit {olguard_spec.limit_text(r)} | hand {value:.4g} (table {written:g}) | {r['status']}")
        assert abs(value - written) <= 0.02 * abs(value) + 1e-12, k
        assert olguard_spec.margin(r, value) > 0, f"{k}: the hand figure itself misses the limit"
