import dataclasses
import functools
import hashlib
import importlib.util
import json
import os
import subprocess
from pathlib import Path

from .kits import get_kit

PACKAGE = Path(__file__).resolve().parent


@functools.cache
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise RuntimeError("ngspice is not on PATH") from None
    lines = [line.strip() for line in done.stdout.splitlines() if "ngspice" in line.lower()]
    if done.returncode != 0 or not lines:
        raise RuntimeError(f"ngspice -v printed no version: {done.stdout.strip()!r} {done.stderr.strip()!r}")
    return lines[0]


@functools.cache
def own_sources():
    """A digest of almsi's own sources, which build every deck."""
    digest = hashlib.sha256()
    for path in sorted(PACKAGE.glob("*.py")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def bench_identity(bench):
    """A deck by its text; a Python bench by every source beside its module, since a bench such as the noise
    bench builds on another one of its folder and reads decks kept there."""
    if bench.deck is not None:
        return ["deck", bench.name, Path(bench.deck).read_text()]
    module = bench.python.split(":")[0]
    spec = importlib.util.find_spec(module)
    if spec is None or spec.origin is None:
        raise RuntimeError(f"bench {bench.name}: no module {module}")
    folder = Path(spec.origin).parent
    sources = [[path.name, path.read_text()] for path in sorted(folder.iterdir())
               if path.is_file() and path.suffix in (".py", ".sp", ".spice")]
    return ["python", bench.name, bench.python, sources]


class Cache:
    """Finished simulations under a hash of netlist, bench, corner, kit and tool versions.

    Runs that timed out are never kept, because a time-out depends on the load of the machine.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0           # taken from the cache or from a run of the same batch
        self.runs = 0

    def key(self, netlist_text, bench, corner, kit):
        identity = {
            "netlist": netlist_text,
            "bench": bench_identity(bench),
            "corner": dataclasses.asdict(corner),
            "kit": [kit, str(get_kit(kit).library_path())],
            "tools": [ngspice_version(), own_sources()],
        }
        return hashlib.sha256(json.dumps(identity, sort_keys=True).encode()).hexdigest()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.is_file():
            return None
        entry = json.loads(path.read_text())
        return entry["status"], entry["payload"]

    def put(self, key, status, payload):
        if status not in ("done", "failed"):
            raise ValueError(f"only finished runs are kept, not {status!r}")
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps({"status": status, "payload": payload}, allow_nan=False)

        # A run killed while writing must not leave half an entry behind.
        partial = path.with_name(f"{path.name}.{os.getpid()}.part")
        partial.write_text(text)
        partial.replace(path)
