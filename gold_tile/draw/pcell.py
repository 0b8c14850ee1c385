"""IHP's own KLayout PCells (library SG13_dev), for the ihp-sg13g2 devices that Magic draws badly."""

import contextlib
import io
import json
import os
import re
import subprocess
import sys
import tempfile

from ..kits import UsageError, pdk_path, sg13g2

LIBRARY = "SG13_dev"
MOS = ("nmos", "pmos", "nmosHV", "pmosHV")
RESISTORS = ("rppd", "rhigh", "rsil")
NPN = ("npn13G2", "npn13G2L", "npn13G2V")
CONT = (6, 0)
EXTBLOCK = (111, 0)
POLY = ((5, 0), (128, 0))
POLY_SPACE = 180  # nm, Gat.b
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "K": 1e3, "M": 1e6, "G": 1e9}


class PCellError(RuntimeError):
    pass


def klayout_root():
    return pdk_path(sg13g2.PDK_DIR, "libs.tech", "klayout")


def nanometres(name, text):
    """A length written the kit's way ('0.5u', '150n') in nm."""
    match = re.fullmatch(r"([0-9.+\-e]+)([afpnumkKMG]?)\S*", str(text).strip())
    try:
        value = float(match.group(1))
    except (AttributeError, ValueError):
        raise PCellError(f"{name}='{text}' is not a length such as '2u'") from None
    return value * SCALE[match.group(2)] * 1e9


def _count(name, text):
    try:
        return int(float(text))
    except ValueError:
        raise PCellError(f"{name}='{text}' is not a number") from None


def _on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def refusal(pcell, values):
    """Why the kit's PCell would draw a broken device from values (its defaults filled in), or None."""
    if pcell in MOS:
        gates = _count("ng", values["ng"])
        if gates < 1:
            return f"ng={values['ng']} gives no gate"
        finger = nanometres("w", values["w"]) / gates
        if finger < 300 - 1e-6 and not _on_grid(finger, 10):
            return (f"w={values['w']} over ng={gates} gives fingers of {finger:g} nm, under 300 nm and off the "
                    "10 nm grid, which the PCell draws without contacts")
    if pcell == "rppd":
        bends = _count("b", values["b"])
        if bends and bends % 2 == 0 and nanometres("ps", values["ps"]) >= 400 - 1e-6:
            return (f"b={bends} is even and ps={values['ps']} is 0.4 um or more, where the PCell stops "
                    "half way through the device")
    return None


def draw(device, params, gds_path, cell_name, timeout=120):
    """Draws one device from SG13_dev into gds_path as the single, flat cell cell_name.

    params are the PCell's own parameters, lengths as strings such as '2u'. The PCell runs in a child
    python3 with the klayout module, so that the kit's loader (which calls sys.exit on a broken module)
    and its prints stay out of this process. Returns the (layer, datatype) pairs drawn.
    """
    pcell = sg13g2.FALLBACK.get(device, {}).get("pcell", device)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", cell_name or ""):
        raise PCellError(f"cannot draw {device}: cell name '{cell_name}' is not a plain name")
    try:
        root = klayout_root()
    except UsageError as exc:
        raise PCellError(f"cannot draw {device}: {exc}") from None
    if not os.path.isdir(os.path.join(root, "python", "sg13g2_pycell_lib")):
        raise PCellError(f"cannot draw {device}: no {LIBRARY} PCell library under {root}")
    request = {"device": device, "pcell": pcell, "params": params, "root": root,
               "gds": os.path.abspath(gds_path), "cell": cell_name}
    package = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

    # The kit writes preprocessed modules under fixed names in the temp folder, so every run gets its own.
    with tempfile.TemporaryDirectory(prefix="gold-tile-pcell-") as scratch:
        env = dict(os.environ, TMPDIR=scratch, PYTHONDONTWRITEBYTECODE="1",
                   PYTHONPATH=os.pathsep.join(p for p in (package, os.environ.get("PYTHONPATH")) if p))
        try:
            done = subprocess.run([sys.executable, "-m", "gold_tile.draw.pcell"], input=json.dumps(request),
                                  capture_output=True, text=True, timeout=timeout, env=env, cwd=scratch)
        except subprocess.TimeoutExpired:
            raise PCellError(f"cannot draw {device}: PCell {pcell} ran past {timeout} s") from None

    lines = done.stdout.strip().splitlines()
    try:
        answer = json.loads(lines[-1])
    except (IndexError, ValueError):
        tail = (done.stderr.strip().splitlines() or lines or ["no output"])[-1]
        raise PCellError(f"cannot draw {device}: the PCell run exited {done.returncode}: {tail}") from None
    if "error" in answer:
        raise PCellError(f"cannot draw {device} (PCell {LIBRARY}.{pcell}): {answer['error']}")
    return [tuple(pair) for pair in answer["layers"]]


def magic_read_lines(gds_path):
    """Magic Tcl that reads a PCell's GDS before the layout places its cell with getcell.

    Under 'gds readonly true' Magic copies the cell from this file when it writes GDS, so every layer
    stays, EXTBlock and the others Magic has no type for among them. The file must therefore still be
    at this path when Magic writes its GDS.
    """
    path = os.path.abspath(gds_path)
    if not os.path.isfile(path):
        raise PCellError(f"no PCell GDS at {path}")
    if re.search(r"[\s{}\\]", path):
        raise PCellError(f"Magic cannot read {path}: the path holds a space, brace or backslash")
    return ["set pcell_readonly [gds readonly]", "set pcell_rescale [gds rescale]",
            "gds readonly true", "gds rescale false", f"gds read {path}",
            "gds readonly $pcell_readonly", "gds rescale $pcell_rescale"]


# child side

def _said(log):
    """The kit's printed lines, without colour codes, bells and blanks."""
    lines = (re.sub(r"\x1b\[\d+m", "", line).strip(" \a") for line in log.getvalue().splitlines())
    return [line for line in lines if line]


def _layers(layout, cell):
    pairs = set()
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            pairs.add((info.layer, info.datatype))
    return sorted(pairs)


def _poly_width(db, layout, cell):
    region = db.Region()
    for layer, datatype in POLY:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.bbox().width() * layout.dbu * 1000


def _values(db, declaration, params):
    """The PCell's whole parameter set, the declared defaults under the given values."""
    declared = {p.name: p for p in declaration.get_parameters()}
    unknown = sorted(set(params) - set(declared))
    if unknown:
        raise PCellError(f"no parameter {', '.join(unknown)}; accepted: {', '.join(declared)}")
    values = {name: p.default for name, p in declared.items()}
    for name, value in params.items():
        kind = declared[name].type
        if kind == db.PCellParameterDeclaration.TypeString:
            if not isinstance(value, str):
                raise PCellError(f"give {name} as a string such as '2u', not {value!r}")
        elif kind == db.PCellParameterDeclaration.TypeInt:
            if not re.fullmatch(r"\d+", str(value)):
                raise PCellError(f"{name}={value!r} is not a whole number")
            value = int(value)
        values[name] = value
    return values


def _produce(request):
    root = request["root"]
    python = os.path.join(root, "python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]

    # the kit's loader calls sys.exit on a broken module
    log = io.StringIO()
    try:
        with contextlib.redirect_stdout(log):
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401
    except BaseException as exc:
        said = _said(log)
        raise PCellError(f"cannot load {LIBRARY}: {said[-1] if said else repr(exc)}") from None
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise PCellError(f"{LIBRARY} did not register")
    pcell = request["pcell"]
    names = library.layout().pcell_names()
    if pcell not in names:
        raise PCellError(f"{LIBRARY} has no PCell '{pcell}'; accepted: {', '.join(names)}")

    values = _values(db, library.layout().pcell_declaration(pcell), request["params"])
    reason = refusal(pcell, values)
    if reason:
        raise PCellError(reason)

    layout = db.Layout()
    layout.dbu = 0.001
    segments = int(values.get("NumberOfSegments", 1))
    log = io.StringIO()
    with contextlib.redirect_stdout(log):
        if segments > 1:
            single = layout.create_cell(pcell, LIBRARY, dict(values, NumberOfSegments=1))
            width = _poly_width(db, layout, single)
            spacing = nanometres("SegmentSpacing", values["SegmentSpacing"])
            if spacing - width < POLY_SPACE - 1e-6:
                raise PCellError(f"SegmentSpacing={values['SegmentSpacing']} is less than one segment's "
                                 f"{width:g} nm plus {POLY_SPACE} nm (Gat.b), so the segments overlap "
                                 "or sit too close")
        variant = layout.create_cell(pcell, LIBRARY, values)

    # the kit prints its warnings and tracebacks and then goes on drawing, so any output is a failure
    said = _said(log)
    if any(line.startswith("ERROR:") for line in said):
        places = [line for line in said if line.startswith("File ")]
        raise PCellError(f"the PCell failed with {said[-1]}" + (f" ({places[-1]})" if places else ""))
    if said:
        raise PCellError("the PCell reported: " + " / ".join(said[-3:]))

    top = layout.create_cell(request["cell"])
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    layout.cleanup()
    if top.bbox().empty():
        raise PCellError("the PCell drew nothing")
    drawn = _layers(layout, top)
    needed = [CONT] if pcell in MOS + RESISTORS + NPN else []
    needed += [EXTBLOCK] if pcell in RESISTORS else []
    missing = [f"{layer}/{datatype}" for layer, datatype in needed if (layer, datatype) not in drawn]
    if missing:
        raise PCellError(f"the PCell drew no {', '.join(missing)}")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(request["gds"], options)
    return drawn


def _main():
    request = json.loads(sys.stdin.read())
    try:
        answer = {"layers": _produce(request)}
    except PCellError as exc:
        answer = {"error": str(exc)}
    sys.stdout.write("\n" + json.dumps(answer) + "\n")


if __name__ == "__main__":
    _main()
