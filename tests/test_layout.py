#!/usr/bin/env python3
# ============================================================================
# test_layout.py: the drawing module's kit import
# ============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

LAYOUT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout")


def import_draw(tmp):
    env = dict(os.environ, TMPDIR=tmp)
    return subprocess.run([sys.executable, "-c", "import draw"], cwd=LAYOUT, env=env,
                          capture_output=True, text=True)


class KitImport(unittest.TestCase):
    def test_private_folder(self):
        # a directory where the kit's shared file name would go: an import that
        # wrote there would fail; draw.py's own folder is made and removed
        with tempfile.TemporaryDirectory() as tmp:
            os.mkdir(os.path.join(tmp, "via_stack_code_pre.py"))
            r = import_draw(tmp)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
            self.assertEqual(sorted(os.listdir(tmp)), ["via_stack_code_pre.py"])


if __name__ == "__main__":
    unittest.main()
