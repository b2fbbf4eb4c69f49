"""The README's table of results, from the last sign-off run.

Generator of the block between `<!-- results:begin -->` and
`<!-- results:end -->` in README.md (committed; rerun after `signoff run`):
reads the sign-off's build/signoff/leeway/spec/values.csv and the locked
limits, and writes one line per row: its figure at each corner (or the worst
over the mismatch samples), the limit, the tag (schematic, extracted or
model: the netlist the sign-off simulated) and the run that made it. A row
that the sign-off judges on the schematic but that the drawn core misses
stands in signoff/pending as extracted-ROW; its status reads unmet
(extracted), with the pending reason under the table.

Usage: python3 doc/results.py [values.csv] [README.md] [RUN]
RUN names the run that wrote values.csv (default: the test command's).
"""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

RUN = "make test (signoff run signoff/leeway.toml)"

# Benches whose figures come from the behavioural loop, fed by the blocks
# simulated at the corner
MODEL_TAGS = {"model": "model", "settle": "model with schematic TDC", "logic": "RTL with the model"}


def limit_text(spec: dict) -> str:
    lo, hi, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if lo is not None and hi is not None:
        text = f"{lo} … {hi} {unit}"
    elif lo is not None:
        text = f"≥ {lo} {unit}"
    elif hi is not None:
        text = f"≤ {hi} {unit}"
    else:
        text = "measured"
    return text.strip() + (", stretch" if spec.get("stretch") else "")


def within(spec: dict, v: float) -> bool:
    lo, hi = spec.get("min"), spec.get("max")
    return (lo is None or v >= lo) and (hi is None or v <= hi)


def status(spec: dict, cells: dict, samples: list) -> str:
    """met: every expected value given and within the limit; otherwise what is
    missing or out (the pending list gives the reason)."""
    if spec.get("samples"):
        got = samples
        want = spec["samples"]
    else:
        corners = spec.get("corners", ["tt", "slow", "fast"])
        got = [float(cells[c]) for c in corners if cells.get(c)]
        want = len(corners)
    if not got:
        return "not measured"
    out = [v for v in got if not within(spec, v)]
    if out:
        return "unmet" + (" (stretch)" if spec.get("stretch") else "")
    if len(got) < want:
        return f"{len(got)} of {want} measured"
    return "met" + (" (stretch)" if spec.get("stretch") else "")


def drawn_misses(pending: Path) -> dict:
    """Rows unmet on the drawn core: pending keys extracted-ROW, with their reasons."""
    misses = {}
    for line in pending.read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("extracted-"):
            if not reason.strip():
                sys.exit(f"results.py: pending row {key} has no reason")
            misses[key.removeprefix("extracted-")] = reason.strip()
    return misses


def main(values: Path, readme: Path, run: str = RUN) -> None:
    limits = tomllib.loads(Path("signoff/leeway.limits.toml").read_text())
    drawn = drawn_misses(Path("signoff/pending"))
    unknown = set(drawn) - {spec["name"] for spec in limits["spec"]}
    if unknown:
        sys.exit(f"results.py: pending rows extracted-{', extracted-'.join(sorted(unknown))} name no row")
    seen = defaultdict(list)
    with open(values) as f:
        for r in csv.DictReader(f):
            seen[r["row"]].append(r)
    lines = [
        f"Figures of the last sign-off run (`{run}`), written by doc/results.py;",
        "tag: what was simulated (schematic: hand-written transistor blocks with",
        "estimated wire loads; model: the behavioural loop, fed by the schematic",
        "blocks measured at the same corner). A row not met, or with",
        "no figure, stands in `signoff/pending` with its reason and best figure.",
        "",
        "| row | figure | tt | slow | fast | samples (worst) | limit | tag | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in limits["spec"]:
        rows = seen.get(spec["name"], [])
        cells = {"tt": "", "slow": "", "fast": ""}
        worst = ""
        tags = sorted({r["netlist"] for r in rows if r.get("netlist")})
        bench = spec["figure"].split(".")[0]
        if tags and bench in MODEL_TAGS:
            tags = [MODEL_TAGS[bench]]
        samples = [float(r["value"]) for r in rows if "sample" in r["where"]]
        for r in rows:
            if r["where"] in cells:
                cells[r["where"]] = r["value"]
        if samples:
            worst = f"{max(samples, key=abs):.4g} ({len(samples)} of {spec['samples']})"
        elif spec.get("samples"):
            worst = f"none of {spec['samples']}"
        verdict = status(spec, cells, samples)
        if spec["name"] in drawn:
            verdict = "unmet (extracted)"
        lines.append(
            f"| {spec['name']} | {spec['figure']} | {cells['tt'] or '—'} | {cells['slow'] or '—'} | "
            f"{cells['fast'] or '—'} | {worst or '—'} | {limit_text(spec)} | {', '.join(tags) or '—'} | "
            f"{verdict} |"
        )
    if drawn:
        lines.append("")
        for name, reason in drawn.items():
            lines.append(f"{name} on the drawn core (`signoff/pending`): {reason}.")
    text = readme.read_text()
    block = "<!-- results:begin -->\n" + "\n".join(lines) + "\n<!-- results:end -->"
    new, n = re.subn(r"<!-- results:begin -->.*?<!-- results:end -->", block, text, flags=re.S)
    if n != 1:
        sys.exit("results.py: README.md has no results block")
    readme.write_text(new)


if __name__ == "__main__":
    args = sys.argv[1:] + [None, None, None]
    main(Path(args[0] or "build/signoff/leeway/spec/values.csv"), Path(args[1] or "README.md"),
         args[2] or RUN)
