import io
import sys

from bench.follow import follow, main

WRITER = ("import os, time\n"
          "path = os.environ['LAITRO_PROGRESS']\n"
          "for line in ('* tt first: started', '* tt first: ended, 3 s of CPU'):\n"
          "    open(path, 'a').write(line + '\\n')\n"
          "    time.sleep(0.05)\n"
          "raise SystemExit(CODE)\n")


def test_follow_copies_every_line_and_keeps_the_exit_code():
    out = io.StringIO()
    assert follow([sys.executable, "-c", WRITER.replace("CODE", "0")], out, poll=0.01) == 0
    assert out.getvalue().splitlines() == ["* tt first: started", "* tt first: ended, 3 s of CPU"]
    out = io.StringIO()
    assert follow([sys.executable, "-c", WRITER.replace("CODE", "4")], out, poll=0.01) == 4
    assert len(out.getvalue().splitlines()) == 2


def test_missing_command_fails():
    assert main(["follow"]) == 2
    assert main(["follow", "/nonexistent/command"]) == 1
