"""logic/tb/run.py: the logic bench's figures from Icarus output; garbled or missing output fails.

The last two tests run the bench itself (needs iverilog, vvp and the kit's Verilog models under
$PDK_ROOT): the RTL passes, and the RTL with its synchroniser's second flop bypassed (CKPUMP
enabled one clk_n edge early) fails.
"""
import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("logic_bench_run", ROOT / "logic" / "tb" / "run.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

KNOWN = (CASES / "logic_bench_count_past_k3.txt").read_text()


def test_known_output():
    # Icarus output of the bench at K = 3 on a counter that does not stop: ten FAIL lines (SSDONE
    # falling with PD low, and the mismatch that follows, in five cases).
    assert bench.read_figures(KNOWN) == {"failures": 10, "cases": 19}


@pytest.mark.parametrize("old, new", [
    ("failures = 10", "failures = 10.0"),
    ("failures = 10", "failures = -10"),
    ("failures = 10", "failures = x"),
    ("failures = 10", "failures=10"),
    ("cases = 19", "cases = 19 20"),
    ("cases = 19", "cases = 0"),
])
def test_garbled_figure_fails(old, new):
    with pytest.raises(ValueError):
        bench.read_figures(KNOWN.replace(old, new))


@pytest.mark.parametrize("drop", ["failures = 10\n", "cases = 19\n"])
def test_missing_figure_fails(drop):
    with pytest.raises(ValueError):
        bench.read_figures(KNOWN.replace(drop, ""))


def test_twice_printed_fails():
    with pytest.raises(ValueError):
        bench.read_figures(KNOWN + "failures = 10\n")


def test_count_against_fail_lines():
    # A truncated log (one FAIL line lost) or a count off by one both fail.
    lines = KNOWN.splitlines(keepends=True)
    with pytest.raises(ValueError):
        bench.read_figures("".join(l for l in lines if not l.startswith("FAIL 2050.5")))
    with pytest.raises(ValueError):
        bench.read_figures(KNOWN.replace("failures = 10", "failures = 9"))
    assert bench.read_figures(KNOWN.replace("failures = 10", "failures_note = 9\nfailures = 10")) \
        == {"failures": 10, "cases": 19}


def test_empty_output_fails():
    with pytest.raises(ValueError):
        bench.read_figures("")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(ROOT)
    assert bench.main() != 0


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


@needs_icarus
def test_rtl_passes_small_k(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    r = bench.run_one("rtl_k3", ["-Pkp_seq_tb.K=3"], ["rtl/kp_seq.sv"], str(tmp_path),
                      bench.kit_models())
    assert r == {"failures": 0, "cases": 39}


@needs_icarus
def test_early_release_fails(monkeypatch, tmp_path):
    src = (ROOT / "rtl" / "kp_seq.sv").read_text()
    line = "run   <= sync1;"
    assert src.count(line) == 1
    bad = tmp_path / "kp_seq_early.sv"
    bad.write_text(src.replace(line, "run   <= 1'b1;"))
    monkeypatch.chdir(ROOT)
    r = bench.run_one("early", ["-Pkp_seq_tb.K=3"], [str(bad)], str(tmp_path), bench.kit_models())
    assert r["failures"] > 0 and r["cases"] == 39
