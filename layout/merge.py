# Parallel fingers of a Magic extraction merged into one device each: merge.py IN.spice OUT.spice
#
# Magic lists every finger of a PCell as a transistor of its own, which made the amplifier's benches about
# four times slower than its schematic. Fingers with the same gate, bulk, length and pair of channel
# nodes become one device of their summed width with ng set to their count; their junction areas and
# perimeters are summed onto the node that they sit on. Wire capacitors, resistors and MIMs pass unchanged.
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6 or fields[5] not in MOS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in params]
        if missing:
            raise ValueError(f"{fields[0]}: no {', '.join(missing)}")
        key = (model, gate, bulk, params["l"]) + tuple(sorted((drain, source)))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "w": 0.0, "ng": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += number(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for kind in ("a", "p"):
            on_drain, on_source = kind + "d", kind + "s"
            group[on_drain] += number(params[on_source if flipped else on_drain])
            group[on_source] += number(params[on_drain if flipped else on_source])

    devices = []
    for index, key in enumerate(order):
        group = groups[key]
        model, gate, bulk, length = key[:4]
        devices.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} w={group['w']:.6g}"
                       f" l={length} ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g}"
                       f" pd={group['pd']:.6g} ps={group['ps']:.6g} pre_layout=0\n")
    heads = [k for k, line in enumerate(out) if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise ValueError("the netlist holds no single .subckt")
    body = heads[0] + 1
    return out[:body] + devices + out[body:]


if __name__ == "__main__":
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    merged = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.writelines(merged)
    count = sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)
    print(f"{sys.argv[2]}: {count} fingers into {sum(1 for line in merged if line.startswith('XM'))} devices")
