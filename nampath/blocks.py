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


def code_sources(bits, high="{vdd}"):
    """Code pins, most significant first, at high (a level or a waveform) or 0."""
    return "\n".join(f"vcode{3 - index} code{3 - index} 0 {high if bit else '0'}"
                     for index, bit in enumerate(bits))
