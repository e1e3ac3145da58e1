"""Band figures of the ring bench, printed for signoff."""

import os
import sys
from pathlib import Path

from allstow.measure import MeasureError, band_figures, read_band_log


def main(argv):
    log = Path(argv[1] if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    if not log.is_file():
        print(f"ring: no log at {log}", file=sys.stderr)
        return 1
    try:
        figures = band_figures(read_band_log(log.read_text(errors="replace")))
    except MeasureError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"fmin_ghz = {figures['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {figures['fmax'] / 1e9:.4f}")
    print(f"overlap_pct = {figures['overlap_pct']:.2f}")
    for band, overlap in enumerate(figures["overlaps_pct"]):
        print(f"overlap_{band}{band + 1}_pct = {overlap:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
