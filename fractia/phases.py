# Row phase table of the controller

CLOCK_S = 100e-9
ROW_CYCLES = 484
INTEGRATE_START = 6
TRACK_START = 200
SAMPLE_START = 210
REFERENCE_START = 212
RESET2_END = 218
RELEASE_START = 224
CONVERT_START = 226
CONVERT_END = 482


def signal_cycles():
    # from the first reset's release to the signal sample
    return SAMPLE_START - INTEGRATE_START


def reference_cycles():
    # from the second reset's release to the track switch opening
    return RELEASE_START - RESET2_END


def net_integration_cycles():
    # The reference sample carries the light of its own short window, which the DDS subtracts.
    return signal_cycles() - reference_cycles()


def net_integration_s():
    return net_integration_cycles() * CLOCK_S


# Dark-current compensation pattern
DARK_CODES = 32
DARK_RESET_END = 5


def dark_on_count(code):
    # the integer nearest 198 x code / 32, a half rounded up
    if not 0 <= code < DARK_CODES:
        raise ValueError(f"dark code {code} is outside 0 to {DARK_CODES - 1}")
    return (net_integration_cycles() * code + DARK_CODES // 2) // DARK_CODES


def dark_on_cycles(code):
    """Cycles of a row in which the unit current is steered into dkr.

    An accumulator that starts half full adds the count every cycle of the
    signal interval and turns the unit on each time it wraps, which spreads
    the on-cycles evenly from the first reset's release to the signal sample.
    """
    count = dark_on_count(code)
    window = signal_cycles()
    total = window // 2
    cycles = []
    for cycle in range(INTEGRATE_START, SAMPLE_START):
        total += count
        if total >= window:
            total -= window
            cycles.append(cycle)
    return cycles


def dark_table():
    """Lines of every code's count and on-cycles, 1 in each on-cycle from 6 to 209."""
    lines = ["# Dark on-cycles of every code, written by python3 -m fractia.phases from its phase table",
             "# code, count, then one character a cycle from 6 to 209"]
    for code in range(DARK_CODES):
        cycles = set(dark_on_cycles(code))
        pattern = "".join("1" if cycle in cycles else "0" for cycle in range(INTEGRATE_START, SAMPLE_START))
        lines.append(f"{code} {dark_on_count(code)} {pattern}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m fractia.phases DARK_TABLE.txt", file=sys.stderr)
        return 2
    with open(argv[0], "w") as handle:
        handle.write(dark_table())
    print(f"phases: wrote {DARK_CODES} dark codes to {argv[0]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
