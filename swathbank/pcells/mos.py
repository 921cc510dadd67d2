from dataclasses import dataclass, field

from swathbank import rules as r
from swathbank.pcells.contact import licon_column


class DeviceError(ValueError):
    pass


@dataclass
class MosRow:
    """One diffusion strip crossed by gates, drawn from the left source/drain column.

    `contacts` says for each source/drain region, left to right, whether it gets a
    licon column. An uncontacted region between two gates makes a series stack at
    the least poly spacing, as in a NAND pull-down. `align` pushes each licon column
    to the bottom or top of the diffusion, to clear li1 above or below it.
    """

    kind: str
    width: float
    gates: int
    x: float
    y: float
    length: float = r.GATE_LENGTH
    contacts: list = None
    align: list = None
    poly_below: float = r.POLY_ENDCAP
    poly_above: float = r.POLY_ENDCAP
    gaps: list = None
    li: list = None
    gate_x: list = field(default_factory=list)
    column_x: list = field(default_factory=list)
    strips: dict = field(default_factory=dict)
    diff: object = None

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise DeviceError(f"device kind must be 'n' or 'p', not {self.kind!r}")
        if self.gates < 1:
            raise DeviceError("a device needs at least one gate")
        if self.width < r.MIN_GATE_WIDTH - 1e-9:
            raise DeviceError(f"W = {self.width:.3f} um is under the {r.MIN_GATE_WIDTH} um minimum "
                              f"of the kit's models")
        if self.length < r.GATE_LENGTH - 1e-9:
            raise DeviceError(f"L = {self.length:.3f} um is under the {r.GATE_LENGTH} um minimum")
        if self.contacts is None:
            self.contacts = [True] * (self.gates + 1)
        if len(self.contacts) != self.gates + 1:
            raise DeviceError(f"{self.gates} gates need {self.gates + 1} contact flags")
        if self.align is None:
            self.align = ["center"] * (self.gates + 1)
        if len(self.align) != self.gates + 1:
            raise DeviceError(f"{self.gates} gates need {self.gates + 1} column alignments")
        if not (self.contacts[0] and self.contacts[-1]):
            raise DeviceError("both ends of a diffusion strip need contacts")
        self._place()

    @property
    def model(self):
        return r.NFET if self.kind == "n" else r.PFET

    @property
    def top(self):
        return self.y + self.width

    def _place(self):
        half_gate = self.length / 2
        contacted = r.LICON_SIZE / 2 + r.LICON_GATE_SPACE + half_gate
        contacted = max(contacted, r.GATE_PITCH / 2)
        stacked = r.POLY_SPACE / 2 + half_gate
        if self.gaps is not None and len(self.gaps) != 2 * self.gates:
            raise DeviceError(f"{self.gates} gates need {2 * self.gates} gaps")
        x = self.x
        self.column_x = [x]
        self.gate_x = []
        for index in range(self.gates):
            step_in = contacted if self.contacts[index] else stacked
            step_out = contacted if self.contacts[index + 1] else stacked
            if self.gaps is not None:
                least_in, least_out = step_in, step_out
                step_in, step_out = self.gaps[2 * index], self.gaps[2 * index + 1]
                for step, least in ((step_in, least_in), (step_out, least_out)):
                    if step < least - 1e-9:
                        kind = "a contacted" if least == contacted else "an uncontacted"
                        raise DeviceError(f"gap {step:.3f} um is under the {least:.3f} um of "
                                          f"{kind} column")
            gate = r.snap(x + step_in)
            x = r.snap(gate + step_out)
            self.gate_x.append(gate)
            self.column_x.append(x)

    def draw(self, canvas):
        end = r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END
        left = self.column_x[0] - end
        right = self.column_x[-1] + end
        self.diff = canvas.box("diff", left, self.y, right, self.top)

        for gate in self.gate_x:
            canvas.box("poly", gate - self.length / 2, self.y - self.poly_below,
                       gate + self.length / 2, self.top + self.poly_above)

        self.strips = {}
        for index, x in enumerate(self.column_x):
            if self.contacts[index]:
                li = "y" if self.li is None else self.li[index]
                self.strips[index] = licon_column(canvas, x, self.y, self.top, self.align[index], li)
        return self

    def implant_box(self):
        margin = r.SDM_ENCLOSE_DIFF
        return (self.diff.left - margin, self.diff.bottom - margin,
                self.diff.right + margin, self.diff.top + margin)
