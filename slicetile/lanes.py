"""Lanes over a device row: horizontal met2 tracks shared by nets whose spans keep apart, met1 stubs up from the pins."""

from dataclasses import dataclass, field

from slicetile.kit import RuleError


@dataclass
class Stub:
    net: str
    x: float
    y: float
    # a via at the stub's foot, for a stub that starts on a met2 pad rather than on the net's own met1
    via: bool


@dataclass
class Lanes:
    """Every stub runs from (x, y) to its net's track; a net's track runs across all its stubs and extensions."""

    cell: object
    y0: float
    metal: str = "met2"
    stub_metal: str = "met1"
    width: float = 0.28
    # the track width and the metal's space, unless given
    pitch: float = None
    stub_width: float = 0.26
    # room between two nets that share a track
    end_space: float = 0.3
    stubs: list = field(default_factory=list)
    reach: dict = field(default_factory=dict)
    apart: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.pitch is None:
            kit = self.cell.kit
            self.pitch = kit.snap_up(self.width + kit.rule(f"{self.metal}_space"))
        if self.pitch - self.width < self.cell.kit.rule(f"{self.metal}_space") - 1e-9:
            raise RuleError(f"tracks of {self.cell.name} at a pitch of {self.pitch} um leave less than "
                            f"the {self.metal} space of {self.cell.kit.rule(f'{self.metal}_space')} um")

    def stub(self, net, x, y, via=False):
        self.stubs.append(Stub(net, round(x, 6), round(y, 6), via))
        self.extend(net, x - 0.2, x + 0.2)

    def extend(self, net, x_low, x_high):
        low, high = self.reach.get(net, (x_low, x_high))
        self.reach[net] = (round(min(low, x_low), 6), round(max(high, x_high), 6))

    def keep_apart(self, nets, others, space):
        """Wires of nets keep space (um, edge to edge) from wires of others, stubs and tracks alike."""
        self.apart.append((set(nets), set(others), space))

    def spacing(self, first, second):
        """Least edge-to-edge space between wires of two nets that run side by side."""
        space = 0.0
        for nets, others, value in self.apart:
            if (first in nets and second in others) or (first in others and second in nets):
                space = max(space, value)
        return space

    def stub_pitch(self, first, second):
        """Least centre distance between stubs of two nets."""
        space = max(self.cell.kit.rule(f"{self.stub_metal}_space"), self.spacing(first, second))
        return round(self.stub_width + space, 6)

    def check(self):
        ordered = sorted(self.stubs, key=lambda stub: stub.x)
        for index, left in enumerate(ordered):
            for right in ordered[index + 1:]:
                gap = right.x - left.x
                if gap < 1e-9 and left.net == right.net:
                    continue
                if gap < self.stub_pitch(left.net, right.net) - 1e-9:
                    raise RuleError(
                        f"stubs of {left.net} and {right.net} in {self.cell.name} are {gap:.3f} um apart, "
                        f"under {self.stub_pitch(left.net, right.net):.3f} um"
                    )

    def assign(self, first=()):
        """Give every net a track, lowest first, nets in first ahead of the others and the rest from the left."""
        space = self.cell.kit.rule(f"{self.metal}_space")
        order = [net for net in first if net in self.reach]
        order += sorted((net for net in self.reach if net not in order), key=lambda net: (self.reach[net][0], net))
        self.tracks = {}
        for net in order:
            low, high = self.reach[net]
            index = 0
            while not self._fits(net, index, low, high, space):
                index += 1
            self.tracks[net] = index
        return dict(self.tracks)

    def _fits(self, net, index, low, high, space):
        for other, other_index in self.tracks.items():
            other_low, other_high = self.reach[other]
            if other_index == index and low < other_high + max(self.end_space, space) and other_low < high + max(self.end_space, space):
                return False
            wide = self.spacing(net, other)
            if wide and low < other_high + wide and other_low < high + wide:
                if abs(index - other_index) * self.pitch - self.width < wide - 1e-9:
                    return False
        return True

    def track_y(self, net):
        if net not in self.tracks:
            raise RuleError(f"net {net} has no track over the row of {self.cell.name}")
        return round(self.y0 + self.width / 2 + self.tracks[net] * self.pitch, 6)

    def top(self):
        """Top edge of the highest track."""
        return round(self.y0 + self.width + max(self.tracks.values(), default=0) * self.pitch, 6)

    def draw(self):
        self.check()
        if not self.tracks:
            self.assign()
        cell, kit = self.cell, self.cell.kit
        cut = self.cell.kit.cuts[self.metal]
        size = kit.rule(f"{cut}_size")
        end = kit.rule(f"{self.stub_metal}_enc_{cut}_end")
        half, cut_half = self.stub_width / 2, size / 2

        # a stub may rise or fall to its track; each end covers its cut
        for stub in self.stubs:
            ty = self.track_y(stub.net)
            foot = cut_half + end if stub.via else 0.0
            if stub.y <= ty:
                low, high = stub.y - foot, ty + cut_half + end
            else:
                low, high = ty - cut_half - end, stub.y + foot
            cell.rect(self.stub_metal, kit.snap(stub.x - half), kit.snap(low), kit.snap(stub.x + half), kit.snap(high))
            feet = [ty, stub.y] if stub.via else [ty]
            for y in feet:
                cell.rect(cut, kit.snap(stub.x - cut_half), kit.snap(y - cut_half), kit.snap(stub.x + cut_half), kit.snap(y + cut_half))

        boxes = {}
        for net, (low, high) in self.reach.items():
            ty = self.track_y(net)
            boxes[net] = cell.rect(self.metal, kit.snap(low), kit.snap(ty - self.width / 2), kit.snap(high), kit.snap(ty + self.width / 2))
        return boxes
