"""Stand-in waveforms for the tests of bench measures."""


def pulses(node, edges_us, high):
    """A PWL source on node, high between each rise and the next fall, low elsewhere."""
    points = "0 0"
    for rise, fall in edges_us:
        points += f" {rise}u 0 {rise + 0.001}u {high}"
        if fall is not None:
            points += f" {fall}u {high} {fall + 0.001}u 0"
    return f"v{node} {node} 0 pwl({points})"
