from ._check import number

# The control window's bottom is where the pump's sink leaves saturation and its top where the
# pump's source does, both at the top trim, 125 C and resistors 20% low with slow transistors
# (0.2437 and VDD - 0.2785 V at 0.665 V). The top follows the supply, because the source hangs
# from it, and the bottom stands on ground.
BOTTOM = 0.25
TOP_BELOW_SUPPLY = 0.285


def window(vdd):
    """The control window (bottom, top) in volts at a supply voltage."""
    vdd = number(vdd, "vdd")
    top = round(vdd - TOP_BELOW_SUPPLY, 6)
    if top <= BOTTOM:
        raise ValueError(f"vdd: {vdd} V leaves no window above {BOTTOM} V")
    return BOTTOM, top


def middle(vdd):
    """The window's centre, in volts."""
    bottom, top = window(vdd)
    return 0.5 * (bottom + top)
