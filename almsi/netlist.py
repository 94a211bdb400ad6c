import argparse
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import jinja2
import jinja2.meta
import yaml

from .kits import KitError, get_kit


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    values: dict                # name -> number or string, as the template sees them
    reasons: dict               # name -> why the value was chosen
    kit: str | None = None
    origin: str | None = None   # "COMMAND, seed N, commit C" of a sizing written by almsi size


TOP_FIELDS = ("values", "kit", "command", "seed", "commit")
ENTRY_FIELDS = ("value", "why")


# SIZING FILE

def plain_value(path, name, entry):
    if isinstance(entry, dict):
        unknown = sorted(set(entry) - set(ENTRY_FIELDS))
        if unknown:
            raise SizingError(f"{path}: values.{name}: unknown field {', '.join(map(str, unknown))}")
        if "value" not in entry:
            raise SizingError(f"{path}: values.{name}: missing field value")
        why = entry.get("why", "")
        if not isinstance(why, str):
            raise SizingError(f"{path}: values.{name}.why must be text")
        value = entry["value"]
    else:
        value, why = entry, ""

    # YAML reads yes, no, on and off as booleans, which a netlist never wants.
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SizingError(f"{path}: values.{name} must be a number or a string, not {value!r}")
    return value, why


def load_sizing(path):
    path = Path(path)
    try:
        document = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: not valid YAML: {error}") from None

    if not isinstance(document, dict):
        raise SizingError(f"{path}: a sizing file is a mapping with a values field")
    unknown = sorted(set(map(str, document)) - set(TOP_FIELDS))
    if unknown:
        raise SizingError(f"{path}: unknown field {', '.join(unknown)} (known: {', '.join(TOP_FIELDS)})")
    entries = document.get("values")
    if not isinstance(entries, dict) or not entries:
        raise SizingError(f"{path}: missing field values, a mapping of name to value")

    values, reasons = {}, {}
    for name, entry in entries.items():
        if not isinstance(name, str) or not name.isidentifier():
            raise SizingError(f"{path}: values: {name!r} is not a valid variable name")
        values[name], reasons[name] = plain_value(path, name, entry)

    kit = document.get("kit")
    if kit is not None:
        try:
            get_kit(kit)
        except KitError as error:
            raise SizingError(f"{path}: kit: {error}") from None
    origin = None
    if "command" in document:
        # Sizing files written before the commit was recorded give only the command and the seed.
        command, seed, commit = document.get("command"), document.get("seed"), document.get("commit", "not recorded")
        if not isinstance(command, str) or not isinstance(seed, int) or isinstance(seed, bool) \
                or not isinstance(commit, str):
            raise SizingError(f"{path}: a sizing written by a command gives its command as text and its seed as a "
                              "whole number, and its commit as text if at all")
        origin = f"{command}, seed {seed}, commit {commit}"
    return Sizing(values=values, reasons=reasons, kit=kit, origin=origin)


# TEMPLATES

def environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )


def needed_variables(env, name, seen=None):
    seen = set() if seen is None else seen
    seen.add(name)
    source, _, _ = env.loader.get_source(env, name)
    tree = env.parse(source, name=name)
    needed = set(jinja2.meta.find_undeclared_variables(tree))
    for child in jinja2.meta.find_referenced_templates(tree):
        if child is None:
            raise SizingError(f"{name}: includes a template by a computed name, so its variables cannot be listed")
        if child not in seen:
            needed |= needed_variables(env, child, seen)
    return needed


def render(template_path, variables):
    template_path = Path(template_path)
    if not template_path.is_file():
        raise SizingError(f"{template_path}: no such template")
    env = environment(template_path.parent)

    missing = sorted(needed_variables(env, template_path.name) - set(variables))
    if missing:
        raise SizingError(f"{template_path}: missing from the sizing: {', '.join(missing)}")

    try:
        return env.get_template(template_path.name).render(variables)
    except jinja2.UndefinedError as error:
        raise SizingError(f"{template_path}: {error}") from None


# COMMAND LINE

def commit_of(root):
    """The commit of the checkout at root, and whether it has uncommitted changes, for a report's first lines."""
    try:
        found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, check=True)
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot read the commit: {error}") from None
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def shown_path(path):
    path = Path(path)
    if path.is_absolute():
        try:
            return str(path.relative_to(Path.cwd()))
        except ValueError:
            return str(path)
    return str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m almsi.netlist", description="Render a sized netlist from a template.")
    parser.add_argument("sizing", help="YAML sizing file")
    parser.add_argument("template", help="Jinja2 SPICE template")
    parser.add_argument("output", help="netlist to write")
    arguments = parser.parse_args(argv)

    try:
        sizing = load_sizing(arguments.sizing)
        text = render(arguments.template, sizing.values)
    except (SizingError, jinja2.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    command = " ".join(["python -m almsi.netlist", *map(shown_path, (arguments.sizing, arguments.template, arguments.output))])
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # Write beside the target and rename, so a failed run never leaves half a netlist for LVS to read.
    partial = output.with_name(output.name + ".partial")
    sized = f"* sized by: {sizing.origin}\n" if sizing.origin else ""
    partial.write_text(f"* generated by: {command} (do not edit)\n{sized}{text}")
    os.replace(partial, output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
