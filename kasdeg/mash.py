"""Bit-exact model of the pipelined MASH 1-1 in rtl/kasdeg_mash.sv."""

FRACTION_BITS = 24
MASK = (1 << FRACTION_BITS) - 1


def channel_word(n):
    """N as the unsigned 5.24 channel word."""
    if not 16 <= n < 32:
        raise ValueError(f"N = {n} is outside the divider's 16 to 31")
    return int(round(n * (1 << FRACTION_BITS)))


def reset_state(word):
    """Modulus bits and residue code while reset is held: the integer part, no residue."""
    return ((word >> FRACTION_BITS) - 16) & 0xF, 0


class Mash:
    """The modulator's registers, clocked one edge at a time."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.acc1 = self.acc2 = 0
        self.carry1 = self.carry1_late = self.carry2 = self.carry2_late = 0
        self.step_held = 0
        self.code_late = 0
        self.residue = 0

    def modulus_bits(self, word):
        return ((word >> FRACTION_BITS) - 16 + self.step_held) & 0xF

    def clock(self, word, enable=True):
        fraction = word & MASK if enable else 0
        step = self.carry1_late + self.carry2 - self.carry2_late
        code = self.acc2 >> (FRACTION_BITS - 6)
        total1 = self.acc1 + fraction
        total2 = self.acc2 + self.acc1
        self.residue = self.code_late - code
        self.step_held = step
        self.code_late = code
        self.carry1_late, self.carry2_late = self.carry1, self.carry2
        self.carry1, self.acc1 = total1 >> FRACTION_BITS, total1 & MASK
        self.carry2, self.acc2 = total2 >> FRACTION_BITS, total2 & MASK


def sequence(word, cycles):
    """Modulus bits (modulus - 16) and residue codes after each clock, from reset."""
    mash = Mash()
    out = []
    for _ in range(cycles):
        mash.clock(word)
        out.append((mash.modulus_bits(word), mash.residue))
    return out
