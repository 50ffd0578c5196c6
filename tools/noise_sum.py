#!/usr/bin/env python3
"""Physical output noise at 1 kHz from the noise bench's run folder ($SIGNOFF_DIR)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from storb import post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.report("noise_sum", post.noise_sum))
