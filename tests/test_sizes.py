# ==============================================================================
# test_sizes.py : netlists carry the sizes that the sizing scripts compute
# ==============================================================================
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = sorted((ROOT / "design").glob("size_*.py"))
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}


def number_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a size: {text!r}")
    value = float(match[1])
    return value * SCALE[match[2]] if match[2] else value * 1e6


def subcircuits(path):
    """{name: {instance: (model, {parameter: text})}} from a SPICE file."""
    lines, found, current = [], {}, None
    for raw in path.read_text().splitlines():
        line = re.sub(r"(\s\$\s.*|;.*)$", "", raw).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            found.update(subcircuits(path.parent / words[1].strip("'\"")))
        elif head == ".subckt":
            current = found.setdefault(words[1], {})
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            current[words[0]] = (plain[-1], parameters)
    return found


def device(circuits, block, path):
    parts = path.split(".")
    circuit = circuits[block]
    for part in parts[:-1]:
        if part in circuit:
            circuit = circuits[circuit[part][0]]
        elif part in circuits:
            circuit = circuits[part]
        else:
            raise KeyError(f"{path}: no instance or subcircuit {part}")
    return circuit[parts[-1]]


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_netlist_carries_computed_sizes(script):
    block = script.stem.removeprefix("size_")
    spec = importlib.util.spec_from_file_location(script.stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    computed = module.sizes()
    circuits = subcircuits(ROOT / "spice" / f"{block}.sp")
    assert block in circuits, f"spice/{block}.sp defines no subcircuit {block}"
    assert computed, f"{script.name} sizes nothing"
    for name, size in computed.items():
        model, parameters = device(circuits, block, name)
        for key in ("w", "l"):
            if key in size:
                assert key in parameters, f"{block}: {name} has no {key}"
                assert number_um(parameters[key]) == pytest.approx(size[key], rel=0.01), f"{block}: {name} {key}"


def test_every_mos_is_sized():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for name, devices in subcircuits(path).items():
            for instance, (model, parameters) in devices.items():
                if model.startswith("sg13_lv_"):
                    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
                    assert not missing, f"{path.name}: {name}.{instance} lacks {missing}"


def test_number_parsing():
    assert number_um("2u") == 2.0
    assert number_um("500n") == pytest.approx(0.5)
    assert number_um("1e-6") == pytest.approx(1.0)
    with pytest.raises(ValueError):
        number_um("wide")
