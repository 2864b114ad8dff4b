# Runs the spuds command line with the headroom check planted, because CI has no full gm/ID tables: every sizing
# holds 80 mV at the first four headroom corners, shared among forked workers as the real check shares them. With
# PLANTED_HEADROOM_INTERRUPT set, a worker sends SIGINT to the process group, as Ctrl-C on a terminal does.
import math
import os
import signal
import sys

from spuds import claim, cli, refine, size


class Planted(refine.Saturation):
    def __init__(self, table_folder, start, folder, workers=1, *arguments, **options):
        self.corners, self.workers, self.passives = size.headroom_corners()[:4], workers, "planted"

    def measure(self):
        pass

    def part(self, sizes, corners):
        if os.environ.get("PLANTED_HEADROOM_INTERRUPT"):
            os.killpg(os.getpgrp(), signal.SIGINT)
        return [size.Headroom(corner, 0.0, math.nan, "tail", 0.08) for corner in corners]


def plant():
    refine.Saturation = Planted
    claim.read_tables = lambda *arguments, **options: None


if __name__ == "__main__":
    plant()
    sys.exit(cli.main(sys.argv[1:]))
