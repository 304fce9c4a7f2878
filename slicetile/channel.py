"""Channel wiring: one horizontal track a net on the upper metal, vertical stubs on the lower one."""

from dataclasses import dataclass, field

from slicetile.kit import RuleError
from slicetile.primitives.route import via


@dataclass
class Stub:
    net: str
    x: float
    y: float


@dataclass
class Channel:
    """Tracks run along x from y0 upwards, in the order given; stubs rise from a pad at (x, y) to their track."""

    cell: object
    y0: float
    nets: list
    track_metal: str = "met4"
    stub_metal: str = "met3"
    width: float = 0.4
    pitch: float = 0.7
    # extra space below a track, for nets that meet wide metal (um)
    spacing: dict = field(default_factory=dict)
    stubs: list = field(default_factory=list)
    reach: dict = field(default_factory=dict)

    def track_y(self, net):
        if net not in self.nets:
            raise RuleError(f"net {net} has no track in the channel of {self.cell.name}")
        index = self.nets.index(net)
        extra = sum(self.spacing.get(name, 0.0) for name in self.nets[:index + 1])
        return round(self.y0 + index * self.pitch + extra + self.width / 2, 6)

    def top(self):
        return round(self.y0 + len(self.nets) * self.pitch + sum(self.spacing.values()), 6)

    def stub(self, net, x, y):
        self.track_y(net)
        self.stubs.append(Stub(net, x, y))

    def extend(self, net, x_low, x_high):
        """Make a net's track span at least x_low to x_high."""
        low, high = self.reach.get(net, (x_low, x_high))
        self.reach[net] = (min(low, x_low), max(high, x_high))

    def check(self):
        """Stubs keep the crossing's width and the metal space apart; refuse a layout that would short them.

        Stubs of one net get no exception unless they coincide, because closer ones leave a notch on the
        stub metal or merge the crossings' cuts.
        """
        kit = self.cell.kit
        space = kit.rule(f"{self.stub_metal}_space")
        ordered = sorted(self.stubs, key=lambda stub: stub.x)
        for left, right in zip(ordered, ordered[1:]):
            if left.net == right.net and right.x - left.x < 1e-9:
                continue
            if right.x - left.x < self.width + 0.2 + space - 1e-9:
                raise RuleError(
                    f"stubs of {left.net} and {right.net} in {self.cell.name} are {right.x - left.x:.3f} um apart, "
                    f"under {self.width + 0.2 + space:.3f} um"
                )

    def draw(self):
        self.check()
        cell, kit = self.cell, self.cell.kit
        half = self.width / 2
        crossing = via(kit, self.stub_metal, self.track_metal, 0.6, self.width, layout=cell.layout)

        for stub in self.stubs:
            ty = self.track_y(stub.net)
            low, high = sorted((stub.y, ty))
            cell.rect(self.stub_metal, kit.snap(stub.x - half), kit.snap(low), kit.snap(stub.x + half), kit.snap(high + half))
            cell.place(crossing, f"x_{stub.net}_{len(cell.instances)}", {"n": stub.net}, kit.snap(stub.x - 0.3), kit.snap(ty - half))
            self.extend(stub.net, stub.x - 0.3, stub.x + 0.3)

        tracks = {}
        for net in self.nets:
            if net not in self.reach:
                raise RuleError(f"net {net} has a track but nothing on it in {cell.name}")
            low, high = self.reach[net]
            ty = self.track_y(net)
            tracks[net] = cell.rect(self.track_metal, kit.snap(low), kit.snap(ty - half), kit.snap(high), kit.snap(ty + half))
        return tracks
