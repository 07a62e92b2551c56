# ============================================================================
# test_args.py   tests of the make variables checks
# ============================================================================
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import args  # noqa: E402


class Args(unittest.TestCase):
    def test_allowed(self):
        for name, word in [("VIN", "0"), ("VIN", "0.6"), ("VIN", "1.2"), ("CODE", "0"),
                           ("CODE", "1023"), ("CORNER", "ff"), ("TEMP", "-40"), ("TEMP", "125")]:
            self.assertIsNone(args.check(name, word), (name, word))

    def test_refused(self):
        for name, word in [("VIN", "abc"), ("VIN", "-0.1"), ("VIN", "1.3"), ("VIN", "nan"),
                           ("CODE", "1024"), ("CODE", "-1"), ("CODE", "5.5"), ("CODE", ""),
                           ("CORNER", "nokit"), ("CORNER", "TT"), ("TEMP", "150")]:
            message = args.check(name, word)
            self.assertIsNotNone(message, (name, word))
            self.assertNotIn("\n", message)
            self.assertIn(name, message)

    def test_first_wrong_pair(self):
        self.assertIsNone(args.main(["VIN=0.6", "CORNER=ss", "TEMP="]))
        self.assertIn("CORNER", args.main(["VIN=0.6", "CORNER=nokit", "TEMP=500"]))
        self.assertIn("VIN", args.main(["VIN=", "CORNER=tt"]))


if __name__ == "__main__":
    unittest.main()
