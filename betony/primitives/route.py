# =============================================================================
# route.py  Metal3 stubs to Metal4 tracks, and via pads
# =============================================================================
import klayout.db as kdb

from betony import tech
from betony.primitives.common import R, ParameterError, grid_down, grid_up

# ---- wiring (nm) -----------------------------------------------------------------

WIRE = 300                  # Metal3 stubs and Metal4 tracks
PITCH = 600                 # Metal4 track pitch
PAD = (750, 200)            # Metal2 landing on a Metal1 pin
STEP = 100                  # candidate spacing along a pin
VIA = R["V1.a"]
CAP = R["Vn.c1"] + VIA // 2 # via centre to the end of its wire


# ---- stubs and tracks -------------------------------------------------------------

class Router:
    """Joins every pin to its net's Metal4 track through a Metal3 stub.

    Each net has a track in the band above the NMOS rows, and takes one in
    the band below them when a pin can reach only that one. Each pin gets
    one stub, at the first point along it whose stub and landing keep their
    spacing to every wire already drawn, towards the nearer band first. A
    pin under a stub of its own net joins it by a via. Pins with the
    fewest points are placed first. Risers right of the block join the two
    tracks of a net.
    """

    def __init__(self, canvas, upper, lower, riser, obstacles):
        self.canvas = canvas
        self.tracks = {(net, "upper"): y for net, y in upper.items()}
        self.lower = lower
        self.riser = riser
        self.metal2 = list(obstacles)
        self.metal3 = []
        self.reach = {key: [] for key in self.tracks}

    @staticmethod
    def near(box, boxes, space):
        grown = box.enlarged(space, space)
        return any(grown.overlaps(other) for other in boxes)

    @staticmethod
    def points(layer, box):
        margin = CAP + 5
        left, right = grid_up(box.left + margin), grid_down(box.right - margin)
        middle = grid_down(box.center().x)
        xs = sorted(range(left, right + 1, STEP), key=lambda x: (abs(x - middle), x))
        if right >= left and middle not in xs and left <= middle <= right:
            xs.insert(0, middle)
        ys = [grid_down(box.center().y)]
        if layer == tech.METAL1 and box.height() > 4 * PAD[1]:
            low, high = box.bottom + PAD[1], box.top - PAD[1]
            ys += [y for y in range(grid_up(low), high, 500) if y != ys[0]]
        return [(x, y) for y in ys for x in xs]

    def track(self, net, band):
        """The track's height, taken for net if it is new."""
        if (net, band) not in self.tracks:
            self.tracks[(net, band)] = self.free_track(net, band)
            self.reach[(net, band)] = []
        return self.tracks[(net, band)]

    def free_track(self, net, band):
        """The track's height without taking it."""
        if (net, band) in self.tracks:
            return self.tracks[(net, band)]
        used = [y for (_, other), y in self.tracks.items() if other == "lower"]
        return min(used) - PITCH if used else self.lower

    @staticmethod
    def stub(x, y, track):
        low, high = min(y, track) - CAP, max(y, track) + CAP
        if high - low < 2 * CAP + 200:
            high = low + 2 * CAP + 200
        return kdb.Box(x - WIRE // 2, low, x + WIRE // 2, high)

    def shared(self, net, x, y):
        """A stub of net already drawn over the point, which a via can join."""
        for other, box in self.metal3:
            if other == net and box.left <= x - VIA // 2 - R["Vn.c"] and x + VIA // 2 + R["Vn.c"] <= box.right \
                    and box.bottom + CAP <= y <= box.top - CAP:
                return box
        return None

    def fits(self, net, layer, x, y, track):
        stub = self.shared(net, x, y) or self.stub(x, y, track)
        others = [box for _, box in self.metal3 if box != stub]
        if self.near(stub, others, R["Mn.b"]):
            return None
        if layer == tech.METAL1:
            pad = kdb.Box(x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)
            if self.near(pad, self.metal2, R["Mn.b"]):
                return None
            return pad
        return True

    def route(self, pins):
        options = []
        for net, layer, box in pins:
            if (net, "upper") not in self.tracks:
                raise ParameterError(f"pin on net {net} has no track")
            options.append((net, layer, box, self.points(layer, box)))
        options.sort(key=lambda option: len(option[3]))
        for net, layer, box, points in options:
            y = box.center().y
            bands = sorted(("upper", "lower"), key=lambda band: abs(self.free_track(net, band) - y))
            for band in bands:
                track = self.free_track(net, band)
                found = next(((x, y, landing) for x, y in points
                              if (landing := self.fits(net, layer, x, y, track)) is not None), None)
                if found:
                    break
            else:
                raise ParameterError(f"no room for a stub from the {net} pin at {box}")
            self.draw(net, band, layer, *found)

    def draw(self, net, band, layer, x, y, landing):
        canvas = self.canvas
        if layer == tech.METAL1:
            canvas.square(tech.VIA1, x, y, VIA)
            canvas.box(tech.METAL2, landing.left, landing.bottom, landing.right, landing.top)
            self.metal2.append(landing)
        canvas.square(tech.VIA2, x, y, VIA)
        if self.shared(net, x, y):
            return
        track = self.track(net, band)
        stub = self.stub(x, y, track)
        canvas.box(tech.METAL3, stub.left, stub.bottom, stub.right, stub.top)
        canvas.square(tech.VIA3, x, track, VIA)
        self.metal3.append((net, stub))
        self.reach[(net, band)].append(x)

    def reserve(self, net, box):
        """Metal3 drawn for net outside the stubs, a port pad."""
        self.metal3.append((net, box))

    def risers(self):
        x = self.riser
        for (net, band), xs in sorted(self.reach.items()):
            if band != "lower" or not xs:
                continue
            low, high = self.tracks[(net, "lower")], self.tracks[(net, "upper")]
            self.canvas.box(tech.METAL3, x - WIRE // 2, low - CAP, x + WIRE // 2, high + CAP)
            self.canvas.square(tech.VIA3, x, low, VIA)
            self.canvas.square(tech.VIA3, x, high, VIA)
            xs.append(x)
            self.reach[(net, "upper")].append(x)
            x += PITCH

    def trunks(self):
        self.risers()
        boxes = {}
        for key, xs in self.reach.items():
            if not xs:
                continue
            left, right = min(xs) - CAP, max(xs) + CAP
            if right - left < 2 * CAP + 200:
                right = left + 2 * CAP + 200
            y = self.tracks[key]
            boxes[key] = self.canvas.box(tech.METAL4, left, y - WIRE // 2, right, y + WIRE // 2)
        return boxes


def via_pad(canvas, x, y, size):
    """Via1 on square Metal1 and Metal2 pads of the given size, centred on (x, y)."""
    canvas.square(tech.METAL1, x, y, size)
    canvas.square(tech.VIA1, x, y, VIA)
    canvas.square(tech.METAL2, x, y, size)
