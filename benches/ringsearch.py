"""Replica bias search in ngspice control lines"""
PERIOD = 4e-9
TOLERANCE = 1e-12
STEPS = 6


def free_run(env, vctrl, stop, cycles, main=True):
    """Lines of one run with REF low: periods of the replica (and the main ring) over the last cycles."""
    half = env["vdd"] / 2
    # start early enough for a ring 15% slow
    window = (stop - (cycles + 1) * 1.15 * PERIOD) * 1e9
    lines = [
        "alterparam vc = %s" % vctrl,
        "alterparam refamp = 0",
        "reset",
        "tran 20p %gn" % (stop * 1e9),
        "meas tran ta when v(r0)=%g rise=1 td=%gn" % (half, window),
        "meas tran tb when v(r0)=%g rise=%d td=%gn" % (half, cycles + 1, window),
        "let replica = (tb - ta) / %d" % cycles,
    ]
    if main:
        lines += [
            "meas tran tc when v(m0)=%g rise=1 td=%gn" % (half, window),
            "meas tran td when v(m0)=%g rise=%d td=%gn" % (half, cycles + 1, window),
            "let free = (td - tc) / %d" % cycles,
            'echo "search vctrl %s replica_s $&replica main_s $&free"' % vctrl,
        ]
    else:
        lines.append('echo "search vctrl %s replica_s $&replica"' % vctrl)
    return lines


def search(env, guesses, stop, cycles, main=True, steps=STEPS):
    """Secant search of VCTRL until the replica period is within 1 ps of 4 ns, at most steps runs.

    On success the shell variables found, replica_s (and main_s) are set; the caller tests $?found.
    """
    first, second = guesses
    # Step on frequency, which is closer to linear in VCTRL than the period. Each transient
    # starts a new plot, so the values are carried in shell variables.
    lines = ["set va = %g" % first] + free_run(env, "$va", stop, cycles, main)
    lines += ["let fa = 1 / replica", 'set fa = "$&fa"', "set vb = %g" % second, "set steps = 0"]
    lines += ["repeat %d" % steps] + free_run(env, "$vb", stop, cycles, main)
    lines += [
        "let steps = $steps + 1",
        'set steps = "$&steps"',
        "let miss = abs(replica - %g)" % PERIOD,
        "if miss < %g" % TOLERANCE,
        'set found = "$vb"',
        'set replica_s = "$&replica"',
    ]
    if main:
        lines.append('set main_s = "$&free"')
    lines += [
        "break",
        "end",
        "let fb = 1 / replica",
        "let next = $vb + (%g - fb) * ($vb - $va) / (fb - $fa)" % (1 / PERIOD),

        # keep each step inside 50 mV
        "if next > $vb + 0.05",
        "let next = $vb + 0.05",
        "end",
        "if next < $vb - 0.05",
        "let next = $vb - 0.05",
        "end",
        'set va = "$vb"',
        'set fa = "$&fb"',
        'set vb = "$&next"',
        "end",
        'echo "search_steps = $steps"',
    ]
    return lines
