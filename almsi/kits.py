import dataclasses
import os
import re
import tomllib
from pathlib import Path


NUMBER_TEXT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Kit:
    name: str
    vdd: float                    # nominal supply, V
    nmos: str
    pmos: str
    library: str                  # transistor model library, under $PDK_ROOT
    startup: str                  # ngspice start-up file, under $PDK_ROOT
    processes: tuple[str, ...]
    passives: tuple[str, ...]     # allowed res and cap corners
    environment: tuple[tuple[str, str], ...] = ()
    matching: str = ""            # file under $PDK_ROOT with each device's threshold matching constant

    def library_path(self):
        return pdk_root() / self.library

    def startup_path(self):
        return pdk_root() / self.startup


KITS = {
    "sky130A": Kit(
        name="sky130A",
        vdd=1.8,
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        library="sky130A/libs.tech/combined/sky130.lib.spice",
        startup="sky130A/libs.tech/ngspice/spinit",
        processes=("tt", "ss", "ff", "sf", "fs"),
        passives=("typ", "low", "high"),
        environment=(("PDK", "sky130A"),),
        matching="sky130A/libs.tech/combined/continuous/models_global.spice",
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        vdd=1.2,
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        startup="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
        processes=("tt", "ss", "ff", "sf", "fs"),
        passives=("typ", "bcs", "wcs"),
        environment=(("PDK", "ihp-sg13g2"),),
    ),
}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __str__(self):
        passives = "" if self.res == self.cap == "typ" else f", res {self.res}, cap {self.cap}"
        return f"{self.name}: {self.process}, {self.vdd:g} V, {self.temp:g} C{passives}"


# KIT LOOKUP

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set, so no process kit can be found")
    return Path(root)


def available_kits():
    root = pdk_root()
    return [name for name, kit in KITS.items() if (root / kit.library).is_file()]


def get_kit(name):
    if isinstance(name, Kit):
        return name
    kit = KITS.get(name)
    if kit is None or not kit.library_path().is_file():
        found = ", ".join(available_kits()) or "none"
        raise KitError(f"unknown kit {name!r}; kits found under $PDK_ROOT: {found}")
    return kit


# CORNERS

def as_corner(corner):
    if isinstance(corner, Corner):
        return corner
    if not isinstance(corner, dict):
        raise KitError(f"a corner is a table, not {corner!r}")
    fields = {field.name for field in dataclasses.fields(Corner)}
    label = corner.get("name", "without a name")
    unknown = sorted(set(corner) - fields)
    if unknown:
        raise KitError(f"corner {label}: unknown field {', '.join(unknown)}")
    for field in ("name", "process", "vdd", "temp"):
        if field not in corner:
            raise KitError(f"corner {label}: missing field {field}")
    for field in ("vdd", "temp"):
        value = corner[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"corner {label}: {field} must be a number, not {value!r}")
    for field in ("name", "process", "res", "cap"):
        if not isinstance(corner.get(field, "typ"), str):
            raise KitError(f"corner {label}: {field} must be a string, not {corner[field]!r}")
    return Corner(
        name=corner["name"],
        process=corner["process"],
        vdd=float(corner["vdd"]),
        temp=float(corner["temp"]),
        res=corner.get("res", "typ"),
        cap=corner.get("cap", "typ"),
    )


def project_file(configuration, name):
    """A path of a signoff configuration, which is relative to the project's root: the nearest folder above
    the configuration that holds it."""
    for folder in Path(configuration).resolve().parents:
        if (folder / name).is_file():
            return folder / name
    raise KitError(f"{configuration}: includes {name}, which is in no folder above it")


def read_limits(path, seen=()):
    """A limits file or a signoff configuration, the [[corner]] and [[spec]] tables of the files it includes first."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None

    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise KitError(f"{path}: include must be a path or a list of paths")
    merged = {"corner": [], "spec": []}
    for name in includes:
        included = project_file(path, name)
        if included in seen or included == path.resolve():
            raise KitError(f"{path}: {name} is included in a loop")
        inner = read_limits(included, (*seen, path.resolve()))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        own = table.get(key, [])
        if not isinstance(own, list):
            raise KitError(f"{path}: {key} must be a list of [[{key}]] tables")
        merged[key] += own
    return table | merged


def load_rows(path):
    """Specification rows of a limits file by name, each with its figure and its min, max or both."""
    rows = {}
    for entry in read_limits(path).get("spec", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise KitError(f"{path}: a [[spec]] row without a name")
        name = entry["name"]
        if not isinstance(entry.get("figure"), str):
            raise KitError(f"{path}: row {name} has no figure")
        bounds = [entry.get(key) for key in ("min", "max")]
        if bounds == [None, None] or any(isinstance(bound, bool) or not isinstance(bound, (int, float, type(None))) for bound in bounds):
            raise KitError(f"{path}: row {name} needs a numeric min or max")
        if name in rows:
            raise KitError(f"{path}: row {name} is given twice")
        rows[name] = entry
    if not rows:
        raise KitError(f"{path}: no [[spec]] rows")
    return rows


def row_bound(path, name, side):
    row = load_rows(path).get(name)
    if row is None or row.get(side) is None:
        raise KitError(f"{path}: no {side} bound on a row named {name}")
    return float(row[side])


def bound_text(low, high, unbounded):
    """The bound of a line as a table shows it; `unbounded` is the word for a line with neither bound."""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return unbounded


def load_corners(path):
    path = Path(path)
    table = read_limits(path)

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] tables")
    corners = []
    for entry in entries:
        try:
            corner = as_corner(entry)
        except KitError as error:
            raise KitError(f"{path}: {error}") from None
        if corner.name in [known.name for known in corners]:
            raise KitError(f"{path}: corner {corner.name} is given twice")
        corners.append(corner)
    return corners


def check_corner(kit, corner):
    if corner.process not in kit.processes:
        raise KitError(f"corner {corner.name}: process {corner.process!r} is not one of {' '.join(kit.processes)} on {kit.name}")
    for part in ("res", "cap"):
        value = getattr(corner, part)
        if value not in kit.passives:
            raise KitError(f"corner {corner.name}: {part} {value!r} is not one of {' '.join(kit.passives)} on {kit.name}")

    # The sky130 library has a rescap file only for res and cap both low or high.
    if kit.name == "sky130A" and (corner.res == "typ") != (corner.cap == "typ"):
        raise KitError(f"corner {corner.name}: on {kit.name} res and cap are either both typ or both low or high")


# MATCHING

def vt_matching(kit, model):
    """The kit's threshold matching constant of one device in V um: the standard deviation of its own
    threshold shift is this over the square root of W L in um2, and that of a pair's difference is sqrt(2)
    times as large."""
    kit = get_kit(kit)
    if not kit.matching:
        raise KitError(f"{kit.name}: no matching constants are read on this kit")
    path = pdk_root() / kit.matching
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"{kit.name}: no matching file at {path}") from None
    found = re.findall(rf"^\+?\s*sw_mm_vth0_{re.escape(model)}\s*=\s*({NUMBER_TEXT})\s*(?:;|$)", text, re.M)
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} threshold matching constants of {model}, not one")
    value = float(found[0])
    if not value > 0:
        raise KitError(f"{path}: the threshold matching constant of {model} is {value!r}")
    return value


# MODEL HEADERS

def library_section(path, section):
    text = Path(path).read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if match is None:
        raise KitError(f"{path}: no section {section}")
    return match[1]


def absolute_paths(body, folder):
    lines = []
    for line in body.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".include", ".inc", ".lib") and len(words) >= 2:
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = folder / target
            line = " ".join([words[0], f'"{target}"', *words[2:]])
        lines.append(line)
    return lines


def sky130_models(kit, corner, mismatch):
    library = kit.library_path()
    section = corner.process + ("_mm" if mismatch else "")
    body = library_section(library, section)

    # The kit pairs its passive corners with typical transistors only, so the passive files are swapped in here.
    if corner.res != "typ":
        swaps = {
            "parameters_res_nom": f"parameters_res_{corner.res}",
            "parameters_cap_nom": f"parameters_cap_{corner.cap}",
            "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}",
        }
        for nominal, chosen in swaps.items():
            if nominal not in body:
                raise KitError(f"{library}: section {section} names no {nominal} to replace")
            body = body.replace(nominal, chosen)

    return absolute_paths(body, library.parent)


def ihp_models(kit, corner, mismatch):
    folder = kit.library_path().parent
    end = "_mismatch" if mismatch else ""
    sections = {
        "cornerMOSlv.lib": f"mos_{corner.process}{end}",
        "cornerRES.lib": f"res_{corner.res}{end}",
        "cornerCAP.lib": f"cap_{corner.cap}{end}",
    }
    lines = []
    for file, section in sections.items():
        library_section(folder / file, section)
        lines.append(f'.lib "{folder / file}" {section}')
    return lines


def corner_header(kit, corner, mismatch=False, seed=None):
    """Models, temperature and vdd of a corner; with mismatch, the kit's mismatch sections and the seed of
    the sample, since a draw without a seed cannot be repeated."""
    kit = get_kit(kit)
    corner = as_corner(corner)
    check_corner(kit, corner)
    if mismatch and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise KitError(f"a mismatch sample needs a whole seed of 1 or more, not {seed!r}")

    try:
        if kit.name == "sky130A":
            lines = sky130_models(kit, corner, mismatch)
        else:
            lines = ihp_models(kit, corner, mismatch)
    except KitError as error:
        if not mismatch:
            raise
        raise KitError(f"{kit.name} has no mismatch models for process {corner.process}: {error}") from None

    lines = [f"* corner {corner}", *lines]
    if mismatch:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
