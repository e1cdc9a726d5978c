"""Channel routing on Metal2 tracks"""

import klayout.db as db

from itsal.layout.draw import CONT_M1_END, VIA, VIA_M2_END, VIA_METAL, dbu
from itsal.layout.draw import METAL_SPACE as METAL1_SPACE

METAL2_SPACE = 0.21         # M2.b
VIA_SPACE = 0.22            # V1.b
TRACK_WIDTH = 0.20          # M2.a and M3.a
METAL3_SPACE = 0.21         # M3.b
VIA2_SPACE = 0.22           # V2.b
PAD = 0.72                  # Metal2 between stacked Via1 and Via2, along the track, 0.20 high for M2.d


class RouteError(Exception):
    pass


class Router:
    """Joins the terminals of each net with Metal1 stubs, Via1 and one Metal2 track segment"""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout
        self.terminals = {}          # net -> [(x, y)] in um, on Metal1 of that net
        self.owned = {}              # net -> {layer: Region} of shapes known to be that net's

    def index(self, layer):
        return self.cell.index[layer]

    def region(self, layer):
        return db.Region(self.cell.cell.begin_shapes_rec(self.index(layer)))

    def own(self, net, layer, x1, y1, x2, y2):
        """Record a shape of the net in absolute um, so that the net's own stubs may touch it"""
        box = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.owned.setdefault(net, {}).setdefault(layer, db.Region()).insert(box)

    def terminal(self, net, x, y):
        self.terminals.setdefault(net, []).append((round(x, 3), round(y, 3)))

    def obstacles(self, net, layer):
        mine = self.owned.get(net, {}).get(layer, db.Region())
        return (self.region(layer) - mine).merged()

    def plan(self, net, track, points, layer="Metal2"):
        """Shapes that join the points to a track at y = track on Metal2 or Metal3, or None where they collide"""
        half_via, side = VIA / 2, VIA_METAL / 2
        end = half_via + CONT_M1_END
        shapes = {name: db.Region() for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}

        # Share one via among terminals closer than a pad and its spacing, bridged on Metal1 at the track
        groups = []
        for x, y in sorted(points):
            if groups and x - groups[-1][0][0] < PAD + METAL2_SPACE + 0.02:
                groups[-1].append((x, y))
            else:
                groups.append([(x, y)])
        for group in groups:
            for x, y in group:
                low, high = sorted((y, track))
                shapes["Metal1"].insert(db.Box(dbu(x - side), dbu(low - end), dbu(x + side), dbu(high + end)))
            if len(group) > 1:
                shapes["Metal1"].insert(db.Box(dbu(group[0][0] - side), dbu(track - end), dbu(group[-1][0] + side),
                                               dbu(track + end)))
        points = [group[0] for group in groups]
        for x, y in points:
            via = db.Box(dbu(x - half_via), dbu(track - half_via), dbu(x + half_via), dbu(track + half_via))
            shapes["Via1"].insert(via)
            if layer == "Metal3":
                shapes["Via2"].insert(via)
                shapes["Metal2"].insert(db.Box(dbu(x - PAD / 2), dbu(track - TRACK_WIDTH / 2), dbu(x + PAD / 2),
                                               dbu(track + TRACK_WIDTH / 2)))
        xs = [x for x, _ in points]
        reach = half_via + VIA_M2_END
        shapes[layer].insert(db.Box(dbu(min(xs) - reach), dbu(track - TRACK_WIDTH / 2),
                                    dbu(max(xs) + reach), dbu(track + TRACK_WIDTH / 2)))
        spaces = {"Metal1": METAL1_SPACE, "Via1": VIA_SPACE, "Metal2": METAL2_SPACE, "Via2": VIA2_SPACE,
                  "Metal3": METAL3_SPACE}
        for name, region in shapes.items():
            if region.is_empty():
                continue
            grown = region.sized(dbu(spaces[name]) - 1)
            if not (grown & self.obstacles(net, name)).is_empty():
                return None

        # Keep clear of the net's own Metal1 that the new shapes do not touch, which would leave a notch
        mine = self.owned.get(net, {}).get("Metal1", db.Region()).merged()
        apart = mine - mine.interacting(shapes["Metal1"])
        if not (shapes["Metal1"].sized(dbu(METAL1_SPACE) - 1) & apart).is_empty():
            return None
        return shapes

    def route(self, net, tracks):
        """Route one net on the first free track of the list, each (layer, y), and return that track"""
        points = self.terminals.get(net, [])
        if len(points) < 2:
            raise RouteError(f"net {net} has {len(points)} terminals")
        for layer, track in tracks:
            shapes = self.plan(net, track, points, layer)
            if shapes is None:
                continue
            for name, region in shapes.items():
                self.cell.cell.shapes(self.index(name)).insert(region)
                self.owned.setdefault(net, {}).setdefault(name, db.Region()).insert(region)
            return layer, track
        raise RouteError(f"net {net}: no free track among {tracks} for terminals {points}")


def close_notches(router):
    """Fill the gaps under M1.b between Metal1 shapes of one net, where no other net comes near"""
    everything = router.region("Metal1").merged()
    for net, layers in router.owned.items():
        mine = layers.get("Metal1", db.Region()).merged()
        if mine.is_empty():
            continue
        half = dbu(METAL1_SPACE) // 2
        added = mine.sized(half).sized(-half) - mine
        if added.is_empty():
            continue
        others = everything - everything.interacting(mine)
        if not (added.sized(dbu(METAL1_SPACE) - 1) & others).is_empty():
            raise RouteError(f"net {net}: a notch cannot be filled beside another net")
        router.cell.cell.shapes(router.index("Metal1")).insert(added)
        layers["Metal1"] = (mine + added).merged()
