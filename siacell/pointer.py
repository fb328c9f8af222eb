"""Reference model of the dac9 pointer: low-pass element rotation over a ring of cells."""


class Pointer:
    def __init__(self, cells=8):
        self.cells = cells
        self.reset()

    def reset(self):
        self.position = self.cells - 1

    def code(self, value):
        if value < 0:
            raise ValueError(f"code {value} is negative")
        return min(value, self.cells)

    def enables(self, value):
        """Cells switched on for a code, from the present position."""
        code = self.code(value)
        return [(k - self.position - 1) % self.cells < code for k in range(self.cells)]

    def step(self, value):
        """Take a code at a clock edge: the cells it turns on, then the new position."""
        selected = self.enables(value)
        self.position = (self.position + self.code(value)) % self.cells
        return selected


def unrotated(value, cells=8):
    """Cells 0 to code - 1, the selection without rotation."""
    code = min(value, cells)
    return [k < code for k in range(cells)]
