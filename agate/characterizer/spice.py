# ------------------------------------------------------------------
# spice.py    model library and subcircuit ports for the decks
# ------------------------------------------------------------------

import os
import pathlib

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def models(error):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    library = pathlib.Path(root) / MODELS
    if not library.is_file():
        raise error(f"model library {library} is missing")
    return library


def model_lines(process, error):
    # The library's section for one process corner, as the parameters and
    # includes that it holds. ngspice's .lib reads far more than the one
    # section and spends about 10 s a session on it, where these lines
    # load the same model files in under a second.
    library = models(error)
    lines, inside = [], False
    for number, line in enumerate(library.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and words[1:] == [process]
            continue
        if keyword == ".endl":
            if words[1:] not in ([], [process]):
                raise error(f"{library}:{number}: .endl of another section in {process}")
            return lines
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            if not path.is_file():
                raise error(f"{library}:{number}: {path} is missing")
            lines.append(f'.include "{path}"')
        else:
            raise error(f"{library}:{number}: unexpected line in section {process}: {line.strip()}")
    raise error(f"{library} has no complete section {process}")


def logical_lines(text):
    # Continuation lines joined to the line they continue
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_ports(netlist, name, error):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise error(f"netlist {path} is missing")
    lines = logical_lines(path.read_text(errors="replace"))

    headers = [line.split() for line in lines
               if line.lstrip().lower().startswith(".subckt")]
    mine = [words for words in headers
            if len(words) > 1 and words[1] == name]
    if len(mine) != 1:
        raise error(f"netlist {path} holds {len(mine)} subcircuits "
                    f"named {name}, not one")
    if not any(line.lower().split()[:1] == [".ends"] for line in lines):
        raise error(f"netlist {path} has no .ends line")

    return [word for word in mine[0][2:] if "=" not in word]
