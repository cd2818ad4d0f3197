import re
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / 'benches' / 'cpu_min.sh'


def deck(tmp_path, stop):
    path = tmp_path / 'burn.sp'
    path.write_text('cpu_min test\nr1 a 0 1k\nc1 a 0 1p\nv1 a 0 sin(0 1 1g)\n.control\n'
                    f'tran 1p {stop}\nshell sh {SCRIPT}\n.endc\n.end\n')
    result = subprocess.run(['ngspice', '-b', str(path)], capture_output=True, text=True, check=True)
    found = re.findall(r'^cpu_min = ([0-9.]+)$', result.stdout, re.M)
    assert len(found) == 1, result.stdout[-500:]
    return float(found[0])


def test_longer_run_reports_more_cpu(tmp_path):
    # 50x the time points; the long run takes well over a second, the short one well under
    short = deck(tmp_path, '10n')
    long = deck(tmp_path, '500n')
    assert 0 <= short < 0.01
    assert long > 2 * short and long > 0.01


def test_outside_ngspice_fails():
    result = subprocess.run(['sh', str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert 'cpu_min =' not in result.stdout
