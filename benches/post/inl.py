#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.measure import post_main  # noqa: E402

if __name__ == "__main__":
    sys.exit(post_main("inl"))
