# ----------------------------------------------------------------------------
# drcarry.py    protocol model of the dual-rail carry gate
# ----------------------------------------------------------------------------

INPUTS  = ("A_F", "A_T", "CI_F", "CI_T", "P_F", "P_T")
OUTPUTS = ("CO_F", "CO_T")
PAIRS   = (("A_T", "A_F"), ("CI_T", "CI_F"), ("P_T", "P_F"), ("CO_T", "CO_F"))


class ProtocolError(ValueError):
    pass


def check_levels(levels, ports=INPUTS):
    missing = [port for port in ports if port not in levels]
    if missing:
        raise ProtocolError(f"levels do not set {missing}")
    for port in ports:
        if type(levels[port]) is not int or levels[port] not in (0, 1):
            raise ProtocolError(f"{port} = {levels[port]!r}, not 0 or 1")


def illegal(levels):
    """Why a set of rail levels breaks the protocol, or an empty list."""
    check_levels(levels, INPUTS + tuple(port for port in OUTPUTS if port in levels))
    reasons = [f"{true} and {false} both high" for true, false in PAIRS
               if levels.get(true) and levels.get(false)]
    a_valid = levels["A_T"] or levels["A_F"]
    p_valid = levels["P_T"] or levels["P_F"]
    if a_valid != p_valid:
        reasons.append("A valid without P" if a_valid else "P valid without A")
    return reasons


def settle(levels, co_t, co_f):
    """Output rails after the inputs settle, from the old output rails.

    The pull-up clears both rails once P and CI are spacer. Otherwise each
    pull-down sets its rail, and the hold-valid keeper keeps a rail that was
    set, since its foot is on a rail of P or CI that is still high."""
    check_levels(levels)
    if not any(levels[port] for port in ("P_T", "P_F", "CI_T", "CI_F")):
        return 0, 0
    true  = (levels["P_T"] and levels["CI_T"]) or (levels["P_F"] and levels["A_T"])
    false = (levels["P_T"] and levels["CI_F"]) or (levels["P_F"] and levels["A_F"])
    return int(bool(true or co_t)), int(bool(false or co_f))


# ----------------------------------------------------------------------------
# reachable states
# ----------------------------------------------------------------------------

SPACER = {"PA": None, "CI": None}
VALUES = {"PA": [("T", "T"), ("T", "F"), ("F", "T"), ("F", "F")], "CI": ["T", "F"]}


def rails(channels):
    """Rail levels of the two input channels: P with A, and CI."""
    levels = dict.fromkeys(INPUTS, 0)
    if channels["PA"]:
        p, a = channels["PA"]
        levels[f"P_{p}"] = levels[f"A_{a}"] = 1
    if channels["CI"]:
        levels[f"CI_{channels['CI']}"] = 1
    return levels


def reachable():
    """Every stable state of inputs and outputs under the four-phase protocol.

    P and A move as one channel, and CI as another. Both go valid from the
    spacer in either order, and once both are valid they return in either
    order, so a cycle is four steps."""
    found = {}
    for pa in VALUES["PA"]:
        for ci in VALUES["CI"]:
            valid = {"PA": pa, "CI": ci}
            for arriving in valid:
                for leaving in valid:
                    sequence = [dict(SPACER, **{arriving: valid[arriving]}),
                                valid,
                                dict(valid, **{leaving: None}),
                                SPACER]
                    output = (0, 0)
                    for channels in sequence:
                        levels = rails(channels)
                        output = settle(levels, *output)
                        state  = dict(levels, CO_F=output[1], CO_T=output[0])
                        found[tuple(sorted(state.items()))] = state
    return list(found.values())
