"""Drives ngspice (through spicelib) on the benches in sim/ and reads their RESULT lines.

A bench prints every figure it measures as `RESULT name=value` from its .control block; run()
returns them as floats. Pitfalls handled here (see the project notes): the kit's .spiceinit
must sit beside the deck, PDK must be ihp-sg13g2 (the machine default differs), and spicelib's
LTspice compatibility mode must be off or `.lib file section` breaks.
"""
import hashlib
import os
import re
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
OLGUARD = ROOT / "target/release/olguard"
BUILD = ROOT / "build"

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", str(PDK_ROOT))
NGspiceSimulator.set_compatibility_mode(None)


def gen(name, out_dir, preset=None, params=None, unchecked=False):
    """Runs `olguard gen`; returns (cell, area_um2)."""
    cmd = [str(OLGUARD), "gen", name, "--out", str(out_dir)]
    cmd += ["--preset", preset] if preset else ["--params", str(params)]
    if unchecked:
        cmd.append("--unchecked")
    out = subprocess.run(cmd, capture_output=True, text=True, check=True).stdout.split()
    return out[0], float(out[1])


# The extraction driver's files (verify/pex.py and the modules it imports): an extraction is reused
# only while the layout, the schematic and all of these are unchanged.
PEX_DRIVER = (ROOT / "verify" / "pex.py", ROOT / "verify" / "pex_npn.py", ROOT / "verify" / "pex_netlist.py",
              ROOT / "verify" / "rnet.py")


def hand(*args):
    """`olguard hand [args]` as a dict (the hand analysis, src/hand)."""
    import json

    out = subprocess.run([str(OLGUARD), "hand", *map(str, args)], capture_output=True, text=True, check=True).stdout
    return json.loads(out)


def publish(src, dst):
    """Copies src to dst (atomically, so that a reader never sees half a file) unless dst already
    holds the same bytes; returns dst."""
    src, dst = Path(src), Path(dst)
    data = src.read_bytes()
    if dst.exists() and dst.read_bytes() == data:
        return dst
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp = dst.with_name(f".{dst.name}.{os.getpid()}")
    tmp.write_bytes(data)
    os.replace(tmp, dst)
    return dst


def render(bench, run_dir, **subst):
    """Copies a bench from sim/ into run_dir with @KEY@ placeholders filled in."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "sim" / bench).read_text()
    for k, v in subst.items():
        text = text.replace(f"@{k}@", str(v))
    deck = run_dir / Path(bench).name
    deck.write_text(text)
    install_spiceinit(run_dir)
    return deck


def install_spiceinit(run_dir):
    """The kit's .spiceinit beside a deck, plus `set num_threads=1`: ngspice evaluates devices on
    two OpenMP threads by default, whose barriers spin; the benches run one ngspice a core, and
    two such processes on two cores took 137 s for an HBM run that takes 1 s with one thread each
    (OMP_NUM_THREADS does not reach it)."""
    text = SPICEINIT.read_text()
    (Path(run_dir) / ".spiceinit").write_text(text + "\n* olguard: one device-evaluation thread a process\nset num_threads=1\n")


def _inputs_key(deck):
    """Hash of what a run depends on that may change between runs: the deck and every file it
    includes by path (the DUT netlist, the extracted netlist). The kit's model libraries are
    fixed for a machine and not hashed."""
    h = hashlib.sha256()
    text = deck.read_text()
    h.update(text.encode())
    for inc in re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
        p = Path(inc.strip("'\""))
        p = p if p.is_absolute() else deck.parent / p
        h.update(p.read_bytes() if p.exists() else b"missing")
    return h.hexdigest()


def _results(text):
    results = {}
    for line in re.findall(r"^RESULT\s+(.*)$", text, re.M):
        # every name=value pair on the line (several figures may share one echo)
        results.update((k, float(v)) for k, v in re.findall(r"([\w-]+)=\s*([-+0-9.eE]+)", line))
    return results


def run(deck, timeout=600):
    """Runs one deck in batch mode in its own folder; returns {name: value} from RESULT lines.

    A deck whose inputs (deck text and included netlists, _inputs_key) are those of the last
    successful run in the same folder is not run again: its RESULT lines are read back. The
    sign-off table (py/signoff.py) calls the same bench functions as the tests and so costs
    nothing after them. OLGUARD_NO_CACHE=1 forces every run."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    stamp = deck.with_suffix(".key")
    key = _inputs_key(deck)
    if not os.environ.get("OLGUARD_NO_CACHE") and log.exists() and stamp.exists() and stamp.read_text() == key:
        cached = _results(log.read_text(errors="replace"))
        if cached:
            return cached
    stamp.unlink(missing_ok=True)
    rc = NGspiceSimulator.run(deck.name, cwd=deck.parent, timeout=timeout, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.exists() else ""
    results = _results(text)
    if rc != 0 or not results:
        raise RuntimeError(f"ngspice failed on {deck} (rc={rc}); log tail:\n{text[-2000:]}")
    stamp.write_text(key)
    return results
