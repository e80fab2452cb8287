import os
import sys
import tempfile
import tomllib
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import freq_step  # noqa: E402
import loop  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "freq_step")


class ConfigCopy(unittest.TestCase):
    def test_bench_on_the_loop_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "config", "floqtx.toml")
            freq_step.write_config(path)
            with open(path, "rb") as handle:
                benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
        self.assertEqual(benches["freq_step"]["command"], "python3 benches/freq_step.py")
        self.assertEqual(benches["freq_step"]["cell"], benches["loop"]["cell"])

    def test_copy_of_a_copy_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            first = os.path.join(folder, "first.toml")
            freq_step.write_config(first)
            with self.assertRaises(loop.LoopError):
                freq_step.write_config(os.path.join(folder, "second.toml"), first)

    def test_config_without_loop_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(loop.LoopError):
                freq_step.write_config(os.path.join(folder, "out.toml"), os.path.join(CASES, "no_loop.toml"))
            with self.assertRaises(OSError):
                freq_step.write_config(os.path.join(folder, "out.toml"), os.path.join(CASES, "no_such.toml"))


if __name__ == "__main__":
    unittest.main()
