import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def ring_session_json(expression, folder):
    """An expression over `rings` and a fresh libngspice `session`, evaluated in a process of its own
    as JSON, since a process holds one session and the test process may hold one already."""
    script = ("import json, sys\n"
              "from icon_drift import rings\n"
              "from icon_drift.spice import Session\n"
              "session = Session(sys.argv[1])\n"
              f"print(json.dumps({expression}))\n")
    done = subprocess.run([sys.executable, "-c", script, str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.splitlines()[-1])
