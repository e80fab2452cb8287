import os
import re
import resource
import subprocess
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "usage.sh")
DECK = os.path.join(ROOT, "tests", "cases", "usage", "busy.sp")


class Usage(unittest.TestCase):
    def test_busy_deck(self):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.monotonic()
        done = subprocess.run(["ngspice", "-b", DECK], capture_output=True, text=True, cwd=ROOT,
                              env=dict(os.environ, ROOT=ROOT))
        wall = (time.monotonic() - start) / 60
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(re.findall(r"(?m)^(cpu_minutes|wall_minutes) = (\S+)$", done.stdout))
        self.assertEqual(set(figures), {"cpu_minutes", "wall_minutes"}, done.stdout[-500:])
        self.assertGreater(cpu, 0.01, "the test deck is too short to judge")
        # printed before ngspice exits, so a little under the totals seen from here
        self.assertAlmostEqual(float(figures["cpu_minutes"]), cpu, delta=0.25 * cpu)
        self.assertAlmostEqual(float(figures["wall_minutes"]), wall, delta=0.25 * wall)

    def test_outside_ngspice_fails(self):
        done = subprocess.run(["sh", SCRIPT], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("cpu_minutes", done.stdout)


if __name__ == "__main__":
    unittest.main()
