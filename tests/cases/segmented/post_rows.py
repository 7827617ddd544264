"""Post script of the segmented runs' tests: the rows and the last time of the joined record"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "..", "bench"))
import measure  # noqa: E402

data = measure.read_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "rec.txt"))
print(f"rows = {len(data['time'])}")
print(f"last_us = {data['time'][-1] * 1e6:.6f}")
