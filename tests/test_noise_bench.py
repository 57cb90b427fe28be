"""Noise bench source, known answer"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.sp"
SOURCE_ELEMENTS = ("vs", "ep", "en", "rsp", "rsn")


def source_lines(text):
    """The elements of the bench's source balun for the coupled amplifier, as written."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in SOURCE_ELEMENTS:
            found[fields[0].lower()] = line
    missing = [name for name in SOURCE_ELEMENTS if name not in found]
    if missing:
        raise AssertionError(f"noise.sp has no source element {', '.join(missing)}")
    return [found[name] for name in SOURCE_ELEMENTS]


def nf_expression(text):
    """Right-hand side of the bench's first NF line, in terms of inoise_spectrum."""
    found = re.search(r"^let nf_coupled = (.+)$", text, re.M)
    if not found:
        raise AssertionError("noise.sp has no 'let nf_coupled = ...' line")
    return found.group(1).strip()


def through_nf_db(temperature, workdir):
    """NF of a noiseless 100 ohm load on the bench's own source and formula, at one temperature."""
    text = BENCH.read_text()
    deck = "\n".join([
        "Noise bench source into a noiseless through",
        f".temp {temperature}",
        *source_lines(text),
        "Rload in_p in_n 100 noisy=0",
        ".control",
        "noise v(in_p,in_n) Vs lin 1 6G 6G",
        "setplot noise1",
        f"let nf_through = {nf_expression(text)}",
        'echo "nf_through = $&nf_through"',
        ".endc",
        ".end",
        "",
    ])
    (workdir / "through.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "through.sp"], cwd=workdir, capture_output=True,
                         text=True, timeout=120)
    found = re.search(r"^nf_through = (\S+)", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise AssertionError(f"ngspice gave no NF (exit {run.returncode}):\n{run.stdout[-2000:]}"
                             f"\n{run.stderr[-2000:]}")
    return float(found.group(1))


@pytest.mark.parametrize("temperature", [-40, 85])
def test_noiseless_through_reads_0_db(temperature, tmp_path):
    # The source alone must read F = 1 at any circuit temperature, since NF is referred to 290 K
    nf = through_nf_db(temperature, tmp_path)
    print(f"noiseless through at {temperature} C: {nf:.4f} dB")
    assert nf == pytest.approx(0.0, abs=0.01)


def test_missing_formula_is_named():
    with pytest.raises(AssertionError, match="nf_coupled"):
        nf_expression("noise v(out_p,out_n) Vs lin 1 6G 6G\n")
