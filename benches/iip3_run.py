"""Two-tone run on the extracted core, parallel fingers merged"""
import os
import pathlib
import re
import subprocess
import sys

import iip3_post

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "iip3.sp"
MACRO = ROOT / "circuits" / "mistwine.spice"
MERGED_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class BenchError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge_fingers(text):
    """Fold MOS fingers with the same nets and sizes into one instance with m.

    The extraction gives every finger of an RF transistor as its own instance. Fingers on the
    same four nets with the same sizes are exact parallel copies, and the kit's mismatch model
    scales delvto and factuo by 1/sqrt(m), so one instance with m carries the same current,
    noise and threshold spread at a fraction of the cost.
    """
    out, groups, order = [], {}, []
    for line in logical_lines(text):
        fields = line.split()
        is_mos = (len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MERGED_MODELS
                  and all("=" in f for f in fields[6:]))
        if not is_mos:
            out.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(f.split("=", 1) for f in fields[6:])
        multiplier = float(params.pop("m", "1"))
        if source < drain:
            drain, source = source, drain
            params = {SWAPPED.get(key, key): value for key, value in params.items()}
        key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [name, 0.0]
            order.append(key)
            out.append(("mos", key))
        groups[key][1] += multiplier

    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        name, multiplier = groups[item]
        drain, gate, source, bulk, model, params = item
        sizes = " ".join(f"{key}={value}" for key, value in params)
        lines.append(f"{name} {drain} {gate} {source} {bulk} {model} {sizes} m={multiplier:g}")
    return "\n".join(lines) + "\n", len(order)


def count_mos(text):
    return sum(1 for line in logical_lines(text)
               if len(line.split()) > 5 and line.split()[5] in MERGED_MODELS)


def macro_without_core():
    # The merged extraction defines lna_core, so the macro's include of the schematic core goes
    lines = [line for line in MACRO.read_text().splitlines()
             if not re.match(r"\s*\.include\s+circuits/lna_core\.spice", line)]
    return "\n".join(lines).replace(".include circuits/coils.spice",
                                    f".include {ROOT / 'circuits' / 'coils.spice'}") + "\n"


def bench_body(bench=BENCH, params=None):
    """The deck's stimulus and analysis, with the .param lines named in params set anew."""
    params = dict(params or {})
    lines = pathlib.Path(bench).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if re.match(r"\s*\.include\s+circuits/mistwine\.spice", line):
            continue

        # Drop the hand-run default, since the header sets the corner's value
        if re.match(r"\s*\.param\s+coil_metal_r\s*=", line):
            continue

        found = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*", line)
        if found and found.group(1) in params:
            line = f".param {found.group(1)}={params.pop(found.group(1))}"
        body.append(line.replace(".include benches/", f".include {ROOT / 'benches'}/"))
    if params:
        raise BenchError(f"{bench} sets no .param {', '.join(params)}")
    return "\n".join(body) + "\n"


def signoff_paths():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return header, netlist, run


def fold_core(header, netlist, run):
    """Write the folded core and the macro around it into run, and return the deck's includes."""
    text = netlist.read_text()
    merged, instances = merge_fingers(text)
    print(f"merged {count_mos(text)} MOS instances of {netlist.name} into {instances}")
    (run / "merged.spice").write_text(merged)
    (run / "macro.spice").write_text(macro_without_core())
    return f".include {header}\n.include {run / 'merged.spice'}\n.include {run / 'macro.spice'}\n"


def run_ngspice(deck, data, log):
    """Run one deck in its own folder; a failed run or a missing data file raises."""
    data.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M)
    if failed or not data.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header, netlist, run = signoff_paths()
    except BenchError as error:
        print(f"iip3_run: {error}", file=sys.stderr)
        return 2

    # Merge the extracted fingers and run the deck in each gain mode
    try:
        includes = fold_core(header, netlist, run)
        deck = run / "iip3_run.sp"
        deck.write_text("Mistwine two-tone IIP3 into the mixer gates, extracted core\n"
                        + includes + bench_body())
        print(f"running ngspice on {deck}")
        run_ngspice(deck, run / "iip3.data", run / "ngspice.log")

        low = run / iip3_post.LOW_GAIN
        low.mkdir(exist_ok=True)
        deck = low / "iip3_run.sp"
        deck.write_text("Mistwine two-tone IIP3 into the mixer gates in low gain, extracted core\n"
                        + includes + bench_body(params={"gain_level": "{vdd}"}))
        print(f"running ngspice on {deck}")
        run_ngspice(deck, low / "iip3.data", low / "ngspice.log")
    except BenchError as error:
        print(f"iip3_run: {error}", file=sys.stderr)
        return 1

    # Take the figures from the coherent window
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3_post.py")], cwd=ROOT,
                          capture_output=True, text=True)
    sys.stderr.write(post.stderr)
    if post.returncode != 0:
        print(f"iip3_run: iip3_post.py failed (exit {post.returncode})", file=sys.stderr)
        return 1
    print(post.stdout, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
