# Runs the spuds command line with placement and the headroom check planted, because CI has no full gm/ID tables:
# placement keeps every size, and every sizing holds 80 mV at the first headroom corner. With
# PLANTED_HEADROOM_INTERRUPT set, the check sends SIGINT to the process group, as Ctrl-C on a terminal does.
import math
import os
import signal
import sys

from spuds import claim, cli, model, refine


class Planted(refine.Saturation):
    def __init__(self, *arguments, **options):
        self.corners = model.headroom_corners()[:1]

    def measure(self):
        pass

    def place(self, sizes):
        return sizes

    def __call__(self, sizes):
        if os.environ.get("PLANTED_HEADROOM_INTERRUPT"):
            os.killpg(os.getpgrp(), signal.SIGINT)
        return model.Headroom(self.corners[0], 0.0, math.nan, "tail", 0.08)


def plant():
    refine.Saturation = Planted
    claim.read_tables = lambda *arguments, **options: None


if __name__ == "__main__":
    plant()
    sys.exit(cli.main(sys.argv[1:]))
