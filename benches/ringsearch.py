"""Replica bias search in ngspice control lines"""
PERIOD = 4e-9
TOLERANCE = 1e-12
STEPS = 6
MAX_STEP = 0.05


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


def limit_step(origin):
    """Lines that keep the vector next within MAX_STEP of the shell variable origin."""
    return [
        "if next > $%s + %g" % (origin, MAX_STEP),
        "let next = $%s + %g" % (origin, MAX_STEP),
        "end",
        "if next < $%s - %g" % (origin, MAX_STEP),
        "let next = $%s - %g" % (origin, MAX_STEP),
        "end",
    ]


def accept(vctrl, main):
    """Lines that record a run within TOLERANCE of PERIOD as the result."""
    lines = ['set found = "%s"' % vctrl, 'set replica_s = "$&replica"']
    if main:
        lines.append('set main_s = "$&free"')
    return lines


def first_run(env, first, stop, cycles, main):
    """The run at the first guess, its frequency kept in fa."""
    lines = ["set va = %g" % first] + free_run(env, "$va", stop, cycles, main)
    return lines + ["let fa = 1 / replica", 'set fa = "$&fa"']


def secant(env, stop, cycles, main, steps):
    """Runs from vb on, each followed by a secant step on frequency, until one is within 1 ps."""
    # Step on frequency, which is closer to linear in VCTRL than the period. Each transient
    # starts a new plot, so the values are carried in shell variables.
    lines = ["repeat %d" % steps] + free_run(env, "$vb", stop, cycles, main)
    lines += [
        "let steps = $steps + 1",
        'set steps = "$&steps"',
        "let miss = abs(replica - %g)" % PERIOD,
        "if miss < %g" % TOLERANCE,
    ]
    lines += accept("$vb", main)
    lines += [
        "break",
        "end",
        "let fb = 1 / replica",
        "let next = $vb + (%g - fb) * ($vb - $va) / (fb - $fa)" % (1 / PERIOD),
    ]
    lines += limit_step("vb")
    lines += [
        'set va = "$vb"',
        'set fa = "$&fb"',
        'set vb = "$&next"',
        "end",
    ]
    return lines


def search(env, guesses, stop, cycles, main=True, steps=STEPS):
    """Secant search of VCTRL from two guesses until the replica period is within 1 ps of 4 ns.

    At most steps runs follow the first.
    On success the shell variables found, replica_s (and main_s) are set; the caller tests $?found.
    """
    first, second = guesses
    lines = first_run(env, first, stop, cycles, main) + ["set vb = %g" % second, "set steps = 0"]
    lines += secant(env, stop, cycles, main, steps)
    return lines + ['echo "search_steps = $steps"']


def slope_search(env, first, slope, bend, stop, cycles, main=True, steps=STEPS):
    """The same search from one guess, whose run sets the second guess through a nominal slope.

    slope is the replica's slope at the first guess (Hz/V) and bend its change per volt (Hz/V per V).
    A first run already within 1 ps ends the search with no further step.
    """
    lines = first_run(env, first, stop, cycles, main) + ["set steps = 0"]
    lines += ["let miss = abs(replica - %g)" % PERIOD, "if miss < %g" % TOLERANCE]
    lines += accept("$va", main)

    # step to the second guess on the slope at the middle of the step
    lines += [
        "else",
        "let step = (%g - fa) / %g" % (1 / PERIOD, slope),
        "let next = $va + (%g - fa) / (%g + %g * step / 2)" % (1 / PERIOD, slope, bend),
    ]
    lines += limit_step("va")
    lines += ['set vb = "$&next"']
    lines += secant(env, stop, cycles, main, steps)
    return lines + ["end", 'echo "search_steps = $steps"']
