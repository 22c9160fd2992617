import re


class LayoutError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise LayoutError(message)


MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SCALES = {"u": 1.0, "n": 1e-3, "": 1e6}


def length(text, where):
    """A length in um from a SPICE value in m, um or nm."""
    found = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([un]?)", text)
    require(found, f"{where}: '{text}' is no length")
    return float(found.group(1)) * SCALES[found.group(2)]


def read_schematic(path, cell):
    """Ports, and kind, w and l in um and fingers of every device, from the cell's .subckt."""
    try:
        with open(path) as source:
            text = source.read()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}")
    # continuation lines join the line above
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            require(lines, f"{path} line {number}: continuation with no line above")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    ports, sizes, inside = None, {}, False
    for number, line in lines:
        where = f"{path} line {number}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            require(ports is None, f"{where}: {cell} defined twice")
            ports, inside = words[2:], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            require(keyword.startswith("x") and len(words) >= 6, f"{where}: not a device line: {line}")
            name, model = words[0], words[5]
            require(model in MODELS, f"{where}: {name} has the model {model}, which the script does not draw")
            require(name not in sizes, f"{where}: {name} given twice")
            values = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                require(equals and key in ("w", "l", "ng") and key not in values,
                        f"{where}: {name}: '{word}' is not one of w, l and ng given once")
                values[key] = value
            require("w" in values and "l" in values, f"{where}: {name} lacks w or l")
            fingers = values.get("ng", "1")
            require(fingers.isdigit() and int(fingers) > 0, f"{where}: {name}: ng={fingers}")
            sizes[name] = (MODELS[model], length(values["w"], where), length(values["l"], where), int(fingers))
    require(ports is not None, f"{path}: no .subckt {cell}")
    require(not inside, f"{path}: {cell} has no .ends")
    return ports, sizes
