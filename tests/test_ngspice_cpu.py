import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "ngspice_cpu.sh"


def deck(stop_ns):
    return f"""* cpu figure
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p {stop_ns}n
shell /bin/sh {SCRIPT}
.endc
.end
"""


def run(folder, stop_ns):
    path = folder / "cpu.sp"
    path.write_text(deck(stop_ns))
    with open(folder / "cpu.log", "w") as out:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    assert os.waitstatus_to_exitcode(status) == 0
    printed = re.findall(r"(?m)^cpu_s = (\S+)$", (folder / "cpu.log").read_text())
    assert len(printed) == 1
    return float(printed[0]), usage.ru_utime + usage.ru_stime


def test_figure_is_the_run_own_cpu(tmp_path):
    short, short_spent = run(tmp_path, 100)
    long, long_spent = run(tmp_path, 1500)
    # the figure is taken before ngspice exits, so it can only fall short of its rusage
    assert 0 <= short <= short_spent + 0.02
    assert 0.8 * long_spent - 0.05 <= long <= long_spent + 0.02
    assert long > 2 * short


def test_outside_ngspice_fails():
    done = subprocess.run(["/bin/sh", str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no ngspice process" in done.stderr
    assert "cpu_s" not in done.stdout
