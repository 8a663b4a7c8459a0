"""Running post scripts in tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(arguments, folder, **environment):
    """Run a script from the project root with SIGNOFF_DIR set to folder."""
    variables = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    """Figure lines 'name = value', each name with every value printed."""
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    return found
