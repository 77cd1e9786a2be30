import re
import subprocess
import sys
from pathlib import Path

from cleandot import cpu

ROOT = Path(__file__).parent.parent
CPU_LINE = re.compile(r"^cpu_s = (\d+\.\d\d)$", re.MULTILINE)


def test_command_bench_counts_its_children():
    before = cpu.seconds()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    assert cpu.seconds() - before > 0.05


def test_command_bench_prints_its_figure_at_exit():
    result = subprocess.run([sys.executable, "-c", "from cleandot import cpu\ncpu.report_at_exit()\nraise SystemExit(3)"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 3
    assert CPU_LINE.fullmatch(result.stdout.strip())


def test_deck_prints_the_cpu_of_its_ngspice(tmp_path):
    deck = tmp_path / "cpu.sp"
    deck.write_text(f"cpu figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nshell sh {ROOT / 'benches' / 'cpu.sh'}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0
    assert len(CPU_LINE.findall(result.stdout)) == 1


def test_cpu_script_refuses_another_caller():
    result = subprocess.run(["sh", str(ROOT / "benches" / "cpu.sh")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not called from ngspice" in result.stderr
    assert "cpu_s" not in result.stdout
