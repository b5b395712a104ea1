"""Deck lines that several benches share."""

BIAS_PINS = ("i_ring", "i_div", "i_mod", "i_psc", "i_buf", "i_cnvd", "i_cnvm", "i_cp", "i_win")


def bias_lines(used, supply="vcc", width="4u", area="1.36p", perimeter="8.68u"):
    """The bias block with the outputs in `used` renamed to the bench's nets.

    Every other output goes into a diode-connected sg13_hv_nmos, as the block that
    takes it would load it.
    """
    unknown = set(used) - set(BIAS_PINS)
    if unknown:
        raise ValueError(f"no bias output named {', '.join(sorted(unknown))}")
    pins = [used.get(pin, pin) for pin in BIAS_PINS]
    lines = [f"xbias vdd {' '.join(pins)} {supply} vdd 0 bias"]
    lines += [f"xload_{pin} {pin} {pin} 0 0 sg13_hv_nmos w={width} l=0.5u "
              f"ad={area} as={area} pd={perimeter} ps={perimeter}"
              for pin in BIAS_PINS if pin not in used]
    return lines


def tap_followers(supply="vccf"):
    """The next blocks' inputs on the ring: one npn13G2 emitter follower per side on taps 1 to 3."""
    lines = []
    for tap in (1, 2, 3):
        for side in "pn":
            lines.append(f"xqf{side}{tap} {supply} {side}{tap} ef{side}{tap} 0 npn13G2 Nx=1")
            lines.append(f"xrf{side}{tap} ef{side}{tap} 0 0 rppd w=0.5u l=13.5u")
    return lines
