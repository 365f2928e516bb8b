from dataclasses import dataclass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float = 1.2

    @property
    def label(self):
        supply = "" if self.vdd == 1.2 else f" {self.vdd:g} V"
        return f"{self.corner} {self.temp:g} degC{supply}"


def points(spec, temps):
    return [Point(c.name, c.process, c.res, c.cap, float(t), spec.supply_v) for c in spec.corners for t in temps]


def corner_lines(point):
    return [
        f".lib cornerMOSlv.lib mos_{point.process}",
        f".lib cornerRES.lib res_{point.res}",
        f".lib cornerCAP.lib cap_{point.cap}",
        f".temp {point.temp:g}",
    ]


TYPICAL = Point("typ", "tt", "typ", "typ", 27.0)


def sample_lines(seed, point=TYPICAL):
    return [
        f".lib cornerMOSlv.lib mos_{point.process}_mismatch",
        f".lib cornerRES.lib res_{point.res}_mismatch",
        f".lib cornerCAP.lib cap_{point.cap}_mismatch",
        f".temp {point.temp:g}",
        f".options seed={seed}",
    ]


def crossing_points():
    """The points that the specification's ranges allow beside its corners, for runs outside CI."""
    grid = [Point("slow", "ss", "wcs", "wcs", 0.0), Point("fast", "ff", "bcs", "bcs", 85.0)]
    for temp in (0.0, 85.0):
        grid += [Point("slow_fast_passives", "ss", "bcs", "bcs", temp),
                 Point("fast_slow_passives", "ff", "wcs", "wcs", temp),
                 Point("sf", "sf", "typ", "typ", temp), Point("fs", "fs", "typ", "typ", temp)]
    # the supply is fixed at 1.2 V, so these two only tell what the block does off it
    grid += [Point("fast", "ff", "bcs", "bcs", 85.0, 1.14), Point("fast", "ff", "bcs", "bcs", 85.0, 1.26)]
    return grid


# where v(vcm) is least and greatest, the two ends of its window
WINDOW_ENDS = (Point("slow_fast_passives", "ss", "bcs", "bcs", 0.0),
               Point("fast_slow_passives", "ff", "wcs", "wcs", 85.0))
