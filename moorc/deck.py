"""Composing a plain deck with the corner's header and netlist."""

import os
import re
from pathlib import Path

FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                   r"unable to open|could not find|no such|is not a valid", re.I | re.M)


def compose(deck, header, netlist, settings):
    """The deck, with the corner's header and the cells' netlist ahead of it and paths made whole."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"""(\s*\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match and not os.path.isabs(match[2]):
            line = f'{match[1]}"{(Path(deck).parent / match[2]).resolve()}"'
        body.append(line)
    overrides = [f".param {name}={value}" for name, value in settings]
    cut = next((at for at, line in enumerate(body) if line.strip().lower().startswith(".control")), len(body))
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body[:cut], *overrides, *body[cut:]]) + "\n"
