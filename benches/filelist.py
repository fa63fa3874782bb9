import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILE_LIST = ROOT / "model" / "adaslope.f"

# the corner chooser and the top wrap the blocks, so benches that compile their own
# parameter package and testbench take the files between them
WRAPPERS = {"adaslope_params.sv", "adaslope.sv"}


def listed(path=FILE_LIST, home=ROOT):
    """Source files of a file list in its order, with ${ADASLOPE_HOME} as home."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    sources = []
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.split("//", 1)[0].strip()
        if not entry or entry.startswith("+incdir+"):
            continue
        if entry.startswith("+") or entry.startswith("-"):
            raise ValueError(f"{path}: line {number}: option {entry!r} is not read here")
        resolved = entry.replace("${ADASLOPE_HOME}", str(home))
        if re.search(r"\$\{?\w", resolved):
            raise ValueError(f"{path}: line {number}: unknown variable in {entry!r}")
        source = Path(resolved)
        if not source.is_file():
            raise ValueError(f"{path}: line {number}: no file {source}")
        sources.append(source)
    if not sources:
        raise ValueError(f"{path}: no source files")
    return sources


def block_models(path=FILE_LIST, home=ROOT):
    """The block models and adaslope_core_model, without the corner chooser and the top."""
    models = [source for source in listed(path, home)
              if source.parent == Path(home) / "model" and source.name not in WRAPPERS]
    if not any(source.name == "adaslope_core_model.sv" for source in models):
        raise ValueError(f"{path}: adaslope_core_model.sv is not listed")
    return models



CHOOSER = ROOT / "model" / "adaslope_params.sv"
CHOICE = re.compile(r'^`(?:(?:ifdef|elsif) (ADASLOPE_[A-Z_]+)|else)\n`define ADASLOPE_CHOICE "(\w+)"\n`include "([^"]+)"$',
                    re.MULTILINE)


def choices(path=CHOOSER):
    """Each choice of the chooser as name: (parameter file under model/, define), the define None
    for the choice taken without one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    found = {}
    for define, name, file in CHOICE.findall(text):
        if name in found:
            raise ValueError(f"{path}: choice {name} appears twice")
        found[name] = (file, define or None)
    if len(found) != text.count("`include"):
        raise ValueError(f"{path}: {text.count('`include')} includes, of which {len(found)} read as choices")
    if [define for _, define in found.values()].count(None) != 1:
        raise ValueError(f"{path}: not exactly one choice is taken without a define")
    return found
