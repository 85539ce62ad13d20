#!/usr/bin/env python3
"""Writes an extracted netlist with parallel MOS fingers merged, shorted dummies dropped and the
schematic's simulation settings put back on its HBTs."""

import argparse
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
HBT = "npn13g2"
DRAWN_PARAMETERS = {"nx", "le", "we", "ne"}


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line, number):
    """Name, nets (drain, gate, source, bulk), model and parameters of a MOS line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    words = [field for field in fields if "=" not in field]
    if words[-1].lower() not in MOS_MODELS:
        return None
    where = f"line {number}"
    if len(words) != 6:
        raise NetlistError(f"{where}: a MOS device needs four nets, found {len(words) - 2}")
    parameters = {}
    for field in fields[len(words):]:
        if "=" not in field:
            raise NetlistError(f"{where}: {field!r} follows the parameters")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: no {key}")
    return words[0], words[1:5], words[5].lower(), parameters


def shorted(line):
    """A device line whose terminals are all on one net, such as a dummy tied to VSS."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return False
    nets = [field for field in fields[1:] if "=" not in field][:-1]
    return len(nets) > 1 and len(set(nets)) == 1


def subcircuits(schematic):
    """Ports and device lines of every subcircuit in the schematic lines, by lower-case name."""
    joined = []
    for line in schematic:
        text = line.split(";")[0].rstrip()
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            joined.append(text)
    cells = {}
    current = None
    for text in joined:
        fields = text.split()
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            if current in cells:
                # ngspice keeps the first definition, so taking either one could read the wrong HBTs
                raise NetlistError(f"subcircuit {current} is defined twice")
            cells[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append(fields)
    return cells


def hbt_settings(schematic, cell):
    """Parameters of the cell's HBTs that no layout carries (selft), keyed by the lower-case nets of
    collector, base and emitter. HBTs inside subcircuits that the schematic defines are found too,
    on the extraction's flat names (an inner net n of instance X1 is x1_n)."""
    cells = subcircuits(schematic)
    settings = {}
    if cell in cells:
        collect(cells, cell, {}, "", settings, cell)
    return settings


def collect(cells, name, ports, prefix, settings, top):
    def net(text):
        return ports.get(text.lower(), prefix + text.lower())

    for fields in cells[name][1]:
        words = [field for field in fields if "=" not in field]
        model = words[-1].lower()
        if model == HBT:
            extra = tuple(sorted(field.lower() for field in fields if "=" in field
                                 and field.split("=")[0].lower() not in DRAWN_PARAMETERS))
            nets = tuple(net(word) for word in words[1:4])
            if settings.get(nets, extra) != extra:
                raise NetlistError(f"{top}: HBTs on {' '.join(nets)} differ in {extra}")
            settings[nets] = extra
        elif fields[0][0] in "xX" and model in cells and model != name:
            inner = cells[model][0]
            actual = words[1:-1]
            if len(actual) != len(inner):
                raise NetlistError(f"{top}: {words[0]} gives {len(actual)} nets to {model}, which has {len(inner)}")
            collect(cells, model, {port: net(word) for port, word in zip(inner, actual)},
                    prefix + words[0].lower() + "_", settings, top)


def restore(lines, settings):
    """Each extracted HBT with the settings of the schematic's HBTs on the same nets; a setting
    that no extracted HBT takes (its nets renamed in the layout, say) is an error."""
    restored = []
    used = set()
    for line in lines:
        fields = line.split()
        words = [field for field in fields if "=" not in field]
        if fields and fields[0][0] in "xX" and words[-1].lower() == HBT:
            nets = tuple(word.lower() for word in words[1:4])
            extra = settings.get(nets, ())
            if extra:
                used.add(nets)
                line = " ".join([line, *extra])
        restored.append(line)
    missed = sorted(nets for nets, extra in settings.items() if extra and nets not in used)
    if missed:
        raise NetlistError("no extracted HBT on the nets of the schematic's "
                           + ", ".join(f"{' '.join(nets)} ({' '.join(settings[nets])})" for nets in missed))
    return restored


def merge(lines):
    """The netlist with every group of parallel fingers as one instance with summed w, ng and junctions."""
    groups = {}
    order = []
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if shorted(line):
            continue
        device = parse_mos(line, number)
        if device is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        key = (frozenset((drain, source)), gate, bulk, model, value(parameters["l"], f"line {number}"),
               tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("l",))))
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                           "l": parameters["l"], "other": key[5], "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
        group = groups[key]
        swapped = drain != group["nets"][0] and drain != source
        for field in SUMMED:
            target = field
            if swapped and field in ("ad", "as", "pd", "ps"):
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[field]
            default = "1" if field == "ng" else "0"
            group["sums"][target] += value(parameters.get(field, default), f"line {number}")

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        group = groups[entry]
        sums = group["sums"]
        fields = [group["name"], *group["nets"], group["model"],
                  f"w={sums['w']:.6g}", f"l={group['l']}", f"ng={round(sums['ng'])}",
                  f"ad={sums['ad']:.6g}", f"as={sums['as']:.6g}", f"pd={sums['pd']:.6g}", f"ps={sums['ps']:.6g}"]
        fields += [f"{key}={text}" for key, text in entry[5]]
        merged.append(" ".join(fields))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat netlist from signoff extract")
    parser.add_argument("schematic", help="the cell's schematic, for its HBTs' simulation settings")
    parser.add_argument("output")
    parser.add_argument("--include", action="append", default=[], metavar="SCHEMATIC",
                        help="a file that defines subcircuits the cell's schematic instantiates")
    options = parser.parse_args(argv)
    try:
        with open(options.extracted) as handle:
            lines = handle.read().splitlines()
        cells = [line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")]
        if not cells:
            raise NetlistError(f"{options.extracted}: no subcircuit")
        schematic = []
        for path in [options.schematic, *options.include]:
            with open(path) as handle:
                schematic += handle.read().splitlines()
        settings = hbt_settings(schematic, cells[0])
        merged = restore(merge(lines), settings)
    except (OSError, NetlistError) as error:
        print(f"simplify_extraction: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"simplify_extraction: {len(lines)} lines to {len(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
