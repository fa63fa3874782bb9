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
