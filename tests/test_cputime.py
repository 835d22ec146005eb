import subprocess
import sys

from kaurel import cputime

BUSY = "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end:\n    pass\n"


def test_a_waited_child_counts_its_cpu_and_not_its_sleep():
    before = cputime.seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(1.0)"], check=True)
    slept = cputime.seconds() - before
    subprocess.run([sys.executable, "-c", BUSY], check=True)
    busy = cputime.seconds() - before - slept
    assert slept < 0.3
    assert 0.55 < busy < 1.2


def test_two_children_at_once_count_twice():
    before = cputime.seconds()
    children = [subprocess.Popen([sys.executable, "-c", BUSY]) for _ in range(2)]
    for child in children:
        assert child.wait() == 0
    used = cputime.seconds() - before
    assert 1.1 < used < 2.4
