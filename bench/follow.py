"""Run a command and show, as they come, the progress lines that its benches append to LAITRO_PROGRESS."""

import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path


def follow(command, out=sys.stdout, poll=1.0):
    """Run command with LAITRO_PROGRESS set to a file of its own, copy each new line of it to out, and return the
    command's exit code."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "progress.log"
        path.touch()
        process = subprocess.Popen(command, env={**os.environ, "LAITRO_PROGRESS": str(path)})
        with open(path) as handle:
            while True:
                done = process.poll() is not None
                for line in handle.readlines():
                    out.write(line)
                out.flush()
                if done:
                    return process.returncode
                time.sleep(poll)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m bench.follow COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    try:
        return follow(argv[1:])
    except OSError as error:
        print(f"follow: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
