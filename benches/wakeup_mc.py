import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^t_wake_us = (\S+)$", re.M)


def main():
    run, samples = Path(sys.argv[1]), int(sys.argv[2])
    corners = sys.argv[3].split(",")
    lines = ["| corner | samples | mean (us) | sigma (us) | mean + 3 sigma (us) | least (us) | greatest (us) |",
             "|---|---|---|---|---|---|---|"]
    missing = []
    for corner in corners:
        values = []
        for n in range(1, samples + 1):
            post = run / "spec" / "wakeup" / f"{corner}_sample_{n}" / "post.log"
            found = FIGURE.findall(post.read_text()) if post.is_file() else []
            # a sample with no figure fails, never skipped
            if len(found) != 1:
                missing.append(f"{corner} sample {n}")
                continue
            values.append(float(found[0]))
        if not values:
            continue
        v = np.array(values)
        sigma = float(v.std(ddof=1)) if len(v) > 1 else float("nan")
        lines.append(f"| {corner} | {len(v)} | {v.mean():.3f} | {sigma:.3f} | {v.mean() + 3 * sigma:.3f} | "
                     f"{v.min():.3f} | {v.max():.3f} |")
    print("\n".join(lines))
    if missing:
        sys.exit("wakeup-mc: no figure for " + ", ".join(missing))


if __name__ == "__main__":
    main()
