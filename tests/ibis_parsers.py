import logging
import math
import re
import sys
from collections import Counter
from importlib import metadata
from pathlib import Path

IV_TABLES = ("pulldown", "pullup", "gnd clamp", "power clamp")
RAIL_MODELS = {"POWER", "GND", "NC"}
SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)([TGMkmunpf]?)[a-zA-Z]*$")

# written by the test when pip cannot install pyibis-ami here
UNAVAILABLE_NOTE = Path(sys.prefix) / "pyibis-ami.unavailable"


def number(text):
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(4), 1.0)


class Records(logging.Handler):
    def __init__(self):
        super().__init__(logging.DEBUG)
        self.records = []

    def emit(self, record):
        self.records.append(record)

    def messages(self, level):
        return [r.getMessage() for r in self.records if r.levelno >= level]


def listen(*names, level):
    records = Records()
    for name in names:
        logger = logging.getLogger(name)
        logger.setLevel(level)
        logger.propagate = False
        logger.handlers = [records]
    return records


# plain reading of the file
class Expected:
    def __init__(self, path):
        self.components = []
        self.pins = {}
        self.models = {}
        component = model = table = None
        in_pins = False

        for raw in path.read_text().splitlines():
            if re.match(r"\s*\[comment[ _]char\]", raw, re.IGNORECASE):
                raise ValueError("[Comment Char] is not handled by the plain reading")
            line = raw.split("|", 1)[0].strip()
            if not line:
                continue

            # keywords
            keyword = re.match(r"\[([^\]]+)\]\s*(.*)", line)
            if keyword:
                name = " ".join(keyword.group(1).replace("_", " ").lower().split())
                argument = keyword.group(2).strip()
                in_pins = name == "pin"
                table = None
                if name == "component":
                    component = argument
                    self.components.append(component)
                    self.pins[component] = []
                elif name == "model":
                    model = {"type": None, "c_comp": None, "rising": [], "falling": []}
                    model.update({iv: None for iv in IV_TABLES})
                    self.models[argument.split()[0]] = model
                elif name in IV_TABLES:
                    model[name] = 0
                    table = (name, None)
                elif name in ("rising waveform", "falling waveform"):
                    edges = model[name.split()[0]]
                    edges.append({"rows": 0, "v_fixture": None})
                    table = (name, edges[-1])
                elif name == "composite current":
                    table = (name, None)
                elif name == "end":
                    break
                continue

            words = line.split()

            # pins
            if in_pins:
                self.pins[component].append(tuple(words[:3]))
                continue

            # model lines
            if table is None and model is not None:
                if words[0].lower() == "model_type":
                    model["type"] = words[1]
                elif words[0].lower() == "c_comp":
                    model["c_comp"] = number(words[1])
                continue

            # table rows
            if table is not None:
                name, edge = table
                fixture = re.match(r"V_fixture\s*=\s*(\S+)$", line)
                if edge is not None and fixture:
                    edge["v_fixture"] = number(fixture.group(1))
                elif number(words[0]) is not None and len(words) >= 2:
                    if name in IV_TABLES:
                        model[name] += 1
                    elif edge is not None:
                        edge["rows"] += 1


def same(seen, expected):
    if isinstance(seen, float) and isinstance(expected, float):
        return math.isclose(seen, expected, rel_tol=1e-9, abs_tol=1e-30)
    if isinstance(seen, dict) and isinstance(expected, dict):
        return seen.keys() == expected.keys() and all(same(seen[key], expected[key]) for key in seen)
    if isinstance(seen, (list, tuple)) and isinstance(expected, (list, tuple)):
        return len(seen) == len(expected) and all(same(a, b) for a, b in zip(seen, expected))
    return seen == expected


def compare(problems, what, seen, expected):
    if not same(seen, expected):
        problems.append(f"{what}: parser read {seen}, the file has {expected}")


def pins_text(component, pins):
    return f"component {component}, pins {' '.join(pins)}"


def rows_text(model):
    iv = " ".join(f"{name} {model[name]}" for name in IV_TABLES)
    rising = " ".join(str(edge["rows"]) for edge in model["rising"])
    falling = " ".join(str(edge["rows"]) for edge in model["falling"])
    return f"I-V rows {iv}, rising rows {rising}, falling rows {falling}"


# ecdtools
def run_ecdtools(path, expected):
    from ecdtools import ibis

    records = listen("ecdtools", "textparser", level=logging.DEBUG)
    parsed = ibis.load_file(str(path), transform=True)
    problems = [f"logged: {message}" for message in records.messages(logging.WARNING)]

    compare(problems, "components", parsed.component_names, sorted(expected.components))
    for component in parsed.components:
        pins = [(pin.name, pin.signal_name, pin.model_name) for pin in component.pins]
        compare(problems, f"{component.name} pins", pins, expected.pins.get(component.name))
    compare(problems, "models", parsed.model_names, sorted(expected.models))

    details = [pins_text(component.name, [pin.name for pin in component.pins]) for component in parsed.components]
    for model in parsed.models:
        wanted = expected.models.get(model.name)
        if wanted is None:
            continue
        seen = {
            "type": model.model_type,
            "c_comp": None if model.c_comp.typical is None else float(model.c_comp.typical),
            "pulldown": None if model.pulldown is None else len(model.pulldown),
            "pullup": None if model.pullup is None else len(model.pullup),
            "gnd clamp": None if model.gnd_clamp is None else len(model.gnd_clamp),
            "power clamp": None if model.power_clamp is None else len(model.power_clamp),
        }
        for direction, waveforms in (("rising", model.rising_waveforms), ("falling", model.falling_waveforms)):
            seen[direction] = [
                {
                    "rows": len(waveform.table.samples),
                    "v_fixture": None if waveform.v_fixture.typical is None else float(waveform.v_fixture.typical),
                }
                for waveform in waveforms
            ]
        for key in ("type", "c_comp", *IV_TABLES, "rising", "falling"):
            compare(problems, f"{model.name} {key}", seen[key], wanted[key])
        ramp = model.ramp
        if ramp is None or ramp.dv_dt_r is None or ramp.dv_dt_f is None:
            problems.append(f"{model.name}: no [Ramp] dV/dt_r and dV/dt_f read")
        details.append(f"model {model.name} ({model.model_type}), {rows_text(seen)}")

    skipped = Counter(
        record.args[0] for record in records.records if record.msg == "Unsupported keyword %s." and record.args
    )
    if skipped:
        details.append("not read: " + ", ".join(f"{keyword} x{count}" for keyword, count in sorted(skipped.items())))
    return problems, details


# pyibis-ami
def run_pyibis_ami(path, expected):
    from pyibisami.ibis.parser import parse_ibis_file

    records = listen("pyibisami", level=logging.WARNING)
    status, parsed = parse_ibis_file(path.read_text())
    if status != "Success!":
        return [f"parse failed: {status}"], []
    problems = [f"logged: {message}" for message in records.messages(logging.WARNING)]
    problems += [f"reported: {warning}" for warning in parsed["warnings"]]

    # pyibis-ami drops POWER, GND and NC pins and keys the rest as "pin(signal)"
    compare(problems, "components", sorted(parsed["components"]), sorted(expected.components))
    for name, component in parsed["components"].items():
        wanted = {f"{pin}({signal})": model for pin, signal, model in expected.pins.get(name, [])}
        signals = sorted(key for key, model in wanted.items() if model.upper() not in RAIL_MODELS)
        compare(problems, f"{name} signal pins", sorted(component.pins), signals)
        for key, (model, _) in component.pins.items():
            compare(problems, f"{name} pin {key} model", model, wanted.get(key))
    compare(problems, "models", sorted(parsed["models"]), sorted(expected.models))

    details = [pins_text(name, list(component.pins)) for name, component in parsed["components"].items()]
    for name, model in parsed["models"].items():
        wanted = expected.models.get(name)
        if wanted is None:
            continue
        curves = model.iv_data.curves if model.iv_data else {}
        seen = {"type": model.mtype, "c_comp": model.ccomp[0] if model.ccomp else None}
        for table in IV_TABLES:
            curve = curves.get(table.replace(" ", "_"))
            seen[table] = None if curve is None else len(curve.v)
        for key in ("type", "c_comp", *IV_TABLES):
            compare(problems, f"{name} {key}", seen[key], wanted[key])

        # its grammar knows the waveform keywords but skips their tables
        for direction in ("rising", "falling"):
            keyword = f"{direction}_waveform"
            present = keyword in model._subDict
            compare(problems, f"{name} [{direction.title()} Waveform] seen", present, bool(wanted[direction]))
        iv = " ".join(f"{table} {seen[table]}" for table in IV_TABLES)
        zout = "none" if model.zout is None else f"{model.zout:.1f} ohm"
        slew = "none" if model.slew is None else f"{model.slew:.3f} V/ns"
        details.append(f"model {name} ({model.mtype}), I-V rows {iv}, waveform keywords seen, zout {zout}, slew {slew}")
    details.append("not read: [Rising Waveform] and [Falling Waveform] tables, [Composite Current]")
    return problems, details


def version(package):
    try:
        return metadata.version(package)
    except metadata.PackageNotFoundError:
        return "not installed"


def main(paths):
    if not paths:
        print("ibis_parsers: no .ibs files given")
        return 2
    passed = failed = skipped = 0
    unavailable = UNAVAILABLE_NOTE.read_text().strip() if UNAVAILABLE_NOTE.exists() else None

    for path in map(Path, paths):
        try:
            expected = Expected(path)
        except (OSError, ValueError) as error:
            print(f"{path}: FAIL: cannot read the file: {error}")
            failed += 1
            continue

        for package, run in (("ecdtools", run_ecdtools), ("pyibis-ami", run_pyibis_ami)):
            label = f"{package} {version(package)}"
            try:
                problems, details = run(path, expected)
            except ImportError as error:
                if package == "pyibis-ami" and unavailable:
                    print(f"{label}  {path}: NOT RUN: pip cannot install pyibis-ami on this machine: {unavailable}")
                    skipped += 1
                    continue
                problems, details = [f"cannot import: {error}"], []
            except Exception as error:
                problems, details = [f"parse error: {type(error).__name__}: {error}"], []

            if problems:
                print(f"{label}  {path}: FAIL: " + "; ".join(problems))
                failed += 1
            else:
                print(f"{label}  {path}: ok: " + "; ".join(details))
                passed += 1

    summary = f"ibis_parsers: {passed} passed, {failed} failed"
    print(summary + (f", {skipped} skipped" if skipped else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
