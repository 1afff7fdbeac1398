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
