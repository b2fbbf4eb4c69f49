"""Folds the extracted core's parallel fingers and units into single devices with m."""
import re
import sys
from collections import OrderedDict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def params(fields):
    out = OrderedDict()
    for field in fields:
        key, value = field.split("=", 1)
        out[key.lower()] = value
    return out


def schematic_names(path, cell):
    """Device names of the schematic by model, terminals and size, so that the
    folded devices keep them."""
    names = {}
    inside = False
    with open(path) as f:
        for line in f:
            fields = line.split(";")[0].split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                inside = fields[1] == cell
                continue
            if fields[0].lower() == ".ends":
                inside = False
                continue
            if not inside or not fields[0].lower().startswith("x"):
                continue
            if len(fields) > 5 and fields[5].lower().startswith("sg13_lv_"):
                d, g, s, b, model = fields[1:6]
                p = params(fields[6:])
                width = number(p["w"]) * number(p.get("m", "1"))
                names[(model, min(d, s), g, max(d, s), b, number(p["l"]))] = (fields[0], width)
            elif len(fields) > 3 and fields[3].lower().startswith("cap_"):
                p = params(fields[4:])
                names[(fields[3], fields[1], fields[2], number(p["w"]), number(p["l"]))] = (fields[0], 0.0)
    return names


def merge(lines, names):
    header, footer = [], []
    mos = OrderedDict()
    mims = OrderedDict()
    caps = OrderedDict()
    rest = []
    dropped = 0
    for line in lines:
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower().startswith(".subckt"):
            header.append(line)
            continue
        if fields[0].lower() == ".ends":
            footer.append(line)
            continue
        name = fields[0].lower()
        if name.startswith("c"):
            a, b = sorted(fields[1:3])
            caps[(a, b)] = caps.get((a, b), 0.0) + number(fields[3])
            continue
        if name.startswith("x") and len(fields) > 5 and fields[5].lower().startswith("sg13_lv_"):
            d, g, s, b, model = fields[1:6]
            p = params(fields[6:])
            if d == g == s == b:
                dropped += 1
                continue
            area = {k: number(p.get(k, "0")) for k in ("ad", "as", "pd", "ps")}
            if s < d:
                d, s = s, d
                area = {"ad": area["as"], "as": area["ad"], "pd": area["ps"], "ps": area["pd"]}
            units = int(number(p.get("m", "1")))
            key = (model, d, g, s, b, p["w"], p["l"])
            entry = mos.setdefault(key, {"m": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": p})
            entry["m"] += units
            for k in area:
                entry[k] += area[k] * units
            continue
        if name.startswith("x") and len(fields) > 3 and fields[3].lower().startswith("cap_"):
            p = params(fields[4:])
            key = (fields[3], fields[1], fields[2], p["w"], p["l"])
            mims[key] = mims.get(key, 0) + int(number(p.get("m", "1")))
            continue
        rest.append(line)

    out = list(header)
    for i, ((model, d, g, s, b, w, l), e) in enumerate(mos.items()):
        m = e["m"]
        # the schematic's device of the same kind, terminals, length and total width
        name, width = names.get((model, d, g, s, b, number(l)), (f"XM{i}", 0.0))
        if abs(width - number(w) * m) > 0.01 * width:
            name = f"XM{i}"
        extra = " ".join(f"{k}={v}" for k, v in e["extra"].items() if k not in ("ad", "as", "pd", "ps", "w", "l", "m"))
        out.append(f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={e['ad'] / m:.6g} as={e['as'] / m:.6g} "
                   f"pd={e['pd'] / m:.6g} ps={e['ps'] / m:.6g} m={m} {extra}".rstrip())
    for i, ((model, a, b, w, l), m) in enumerate(mims.items()):
        name = names.get((model, a, b, number(w), number(l)), (f"XC{i}", 0))[0]
        out.append(f"{name} {a} {b} {model} w={w} l={l} m={m}")
    for i, ((a, b), value) in enumerate(caps.items()):
        if a != b:
            out.append(f"C{i} {a} {b} {value:.6g}")
    out.extend(rest)
    out.extend(footer)
    return out, dropped


def main():
    source, schematic, target = sys.argv[1:4]
    with open(source) as f:
        lines = f.read().splitlines()
    cell = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
    out, dropped = merge(lines, schematic_names(schematic, cell))
    with open(target, "w") as f:
        f.write(f"* {source} with parallel devices folded into m (written by layout/merge_parallel.py)\n")
        f.write("\n".join(out) + "\n")
    devices = [line.split()[0] for line in out if line.startswith("X")]
    unnamed = sum(1 for name in devices if re.fullmatch(r"X[MC][0-9]+", name))
    print(f"{target}: {len(devices)} devices ({unnamed} not named from the schematic), {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main()
