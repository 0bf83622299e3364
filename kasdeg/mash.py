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


def sequence(word, cycles):
    """Modulus bits (modulus - 16) and residue codes after each clock, from reset."""
    integer_part = word >> FRACTION_BITS
    fraction = word & MASK
    acc1 = acc2 = 0
    carry1 = carry1_late = carry2 = carry2_late = 0
    code_late = 0
    modulus_bits = residue = 0
    out = []
    for _ in range(cycles):
        step = carry1_late + carry2 - carry2_late
        code = acc2 >> (FRACTION_BITS - 6)
        next_modulus = (integer_part - 16 + step) & 0xF
        next_residue = code_late - code
        total1 = acc1 + fraction
        total2 = acc2 + acc1
        carry1_late, carry2_late = carry1, carry2
        carry1, acc1 = total1 >> FRACTION_BITS, total1 & MASK
        carry2, acc2 = total2 >> FRACTION_BITS, total2 & MASK
        code_late = code
        modulus_bits, residue = next_modulus, next_residue
        out.append((modulus_bits, residue))
    return out
