"""top: the whole circuit's wake-up and REF step (benches/top.sp), by corner's sequencer view.

  python3 benches/top_run.py     (signoff's command bench `top`)
tt: kp_seq as its kit cells' transistors (the supply-current row counts them); slow_cold and
fast_hot: kp_seq as its RTL through d_cosim (no row there is about the sequencer's transistors:
seq_tran, seq_ov and the flow cover them), about a quarter of the run's time. Then
benches/post/top.py. Prints `name = number`; exits non-zero when a run or a figure fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

VIEWS = {"tt": "kragen_pump"}          # every other corner: kragen_pump_rtl
DUT = "xdut vdd 0 ref clk pd vout kragen_pump"
TOP = ".include ../spice/kragen_pump.spice"
POST = ["--pd-fall", "1e-6", "--step", "19e-6"]
# a value ngspice prints as `name = number`, with or without a meas's trailing words
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)", re.M)


def deck_body(view, iload=None):
    """benches/top.sp without its title, its include of the top and its .end, with the view."""
    lines = (ROOT / "benches" / "top.sp").read_text().splitlines()[1:]
    if lines.count(TOP) != 1 or lines.count(DUT) != 1:
        raise blocks.BlockError("benches/top.sp: its include of the top or its DUT line moved")
    body = []
    for line in lines:
        if line == TOP or re.match(r"\s*\.end\s*$", line):
            continue
        if line == DUT:
            line = f"xdut vdd 0 ref clk pd vout {view}"
        if iload is not None and line.startswith(".param iload="):
            line = f".param iload={iload}"
        body.append(line)
    head = [f".include {ROOT / 'spice' / 'kragen_pump.spice'}"]
    if view != "kragen_pump":
        head.append(blocks.seq_rtl_text(ROOT))
    return "\n".join(head + body)


def main():
    try:
        run = blocks.Run.from_environment()
        view = VIEWS.get(run.corner, "kragen_pump_rtl")
        text = run.deck(f"top: the whole circuit, kp_seq as {view}",
                        deck_body(view, os.environ.get("SIGNOFF_ILOAD")))
        out = blocks.ngspice(run, "top", text, timeout=5400)
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "top.py"), "wake",
                               str(run.folder)] + POST, capture_output=True, text=True)
        if post.returncode != 0:
            raise blocks.BlockError(f"post script: {post.stderr.strip() or post.stdout.strip()}")
    except blocks.BlockError as error:
        print(f"top_run.py: {error}", file=sys.stderr)
        return 1
    printed = _VALUE.findall(out)
    if not any(name == "ssdone_us" for name, _ in printed):
        print("top_run.py: the deck printed no ssdone_us", file=sys.stderr)
        return 1
    print(f"* kp_seq as {view}")
    for name, value in printed:
        print(f"{name} = {value}")
    sys.stdout.write(post.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
