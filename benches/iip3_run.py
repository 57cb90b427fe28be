"""Two-tone run on the extracted core, parallel fingers merged"""
import os
import pathlib
import re
import subprocess
import sys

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


def bench_body():
    # Keep the deck's stimulus and analysis; the header sets the corner's parameters
    lines = BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if re.match(r"\s*\.include\s+circuits/mistwine\.spice", line):
            continue
        if re.match(r"\s*\.param\s+coil_metal_r\s*=", line):
            continue
        body.append(line.replace(".include benches/", f".include {ROOT / 'benches'}/"))
    return "\n".join(body) + "\n"


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"iip3_run: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    for path in (header, netlist):
        if not path.is_file():
            print(f"iip3_run: {path} is missing", file=sys.stderr)
            return 2

    # Merge the extracted fingers
    text = netlist.read_text()
    merged, instances = merge_fingers(text)
    print(f"merged {count_mos(text)} MOS instances of {netlist.name} into {instances}")
    (run / "merged.spice").write_text(merged)
    (run / "macro.spice").write_text(macro_without_core())

    # Write and run the deck
    deck = run / "iip3_run.sp"
    deck.write_text("Mistwine two-tone IIP3 into the mixer gates, extracted core\n"
                    f".include {header}\n.include {run / 'merged.spice'}\n"
                    f".include {run / 'macro.spice'}\n" + bench_body())
    print(f"running ngspice on {deck}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True)
    (run / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M)
    if failed or not (run / "iip3.data").is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        print(f"iip3_run: ngspice failed (exit {result.returncode}):\n{tail}", file=sys.stderr)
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
