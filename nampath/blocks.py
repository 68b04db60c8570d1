"""Pieces of decks that several benches share: bench sources, and the block runs behind the Z_in equation."""

F_LO = 1960e6
IREF = 20e-6
V_CM = 0.20
EDGE_10_90 = 30e-12
LO_PINS = (("lo_ip", 0.0), ("lo_qp", 0.25), ("lo_in", 0.5), ("lo_qn", 0.75))


def lo_sources(frequency, start=0.0):
    """Four LO pins, each a 0 to vdd trapezoid through 50 ohm; I leads Q by a quarter period.

    All pins sit low until their first edge, which is the LO-absent state with every switch on.
    """
    period = 1.0 / frequency
    edge = EDGE_10_90 / 0.8
    lines = []
    for pin, share in LO_PINS:
        delay = start + share * period
        lines.append(f"v{pin} {pin}_source 0 pulse(0 {{vdd}} {delay:.6g} {edge:.6g} {edge:.6g} "
                     f"{period / 2 - edge:.6g} {period:.6g})")
        lines.append(f"r{pin} {pin}_source {pin} 50")
    return "\n".join(lines)


def lo_from_legal(frequency, start, ramp):
    """Four LO pins that hold I high and Q low, rising with the supply over ramp, then run from start.

    The held state is the running LO's own state a 0-to-100 % edge after start, so the run joins it without a glitch.
    """
    period = 1.0 / frequency
    edge = EDGE_10_90 / 0.8
    joined = start + edge
    if not (0 < ramp < joined and frequency > 0):
        raise ValueError(f"the ramp ({ramp} s) must end before the LO starts ({start} s)")
    lines = []
    for pin, share in LO_PINS:
        # edges of the running pin within one period from the join; the held level is the level there
        rise = (share * period - edge) % period
        fall = (rise + period / 2) % period
        held = "{vdd}" if fall < rise else "0"
        points = {0.0: held, period: held}
        for begin, before, after in ((rise, "0", "{vdd}"), (fall, "{vdd}", "0")):
            points[begin] = before
            points[begin + edge] = after
        pattern = " ".join(f"{joined + time:.12g} {points[time]}" for time in sorted(points))
        lines.append(f"v{pin} {pin}_source 0 pwl(0 0 {ramp:.6g} {held} {pattern}) r={joined:.12g}")
        lines.append(f"r{pin} {pin}_source {pin} 50")
    return "\n".join(lines)


def code_sources(bits, high="{vdd}"):
    """Code pins, most significant first, at high (a level or a waveform) or 0."""
    return "\n".join(f"vcode{3 - index} code{3 - index} 0 {high if bit else '0'}"
                     for index, bit in enumerate(bits))
