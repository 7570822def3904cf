# ---------------------------------------------------------------------------
# sequence.py : HEAL switch enables for each half-phase
# ---------------------------------------------------------------------------
"""Reference switch timeline of one HEAL conversion.

The conversion runs in half-phases of the 10 MHz phase clock (half 0 starts
at the rising edge, half 1 at the falling edge).  `enables(phase, half,
code, sel)` returns the set of closed switches; rtl/heal_seq.sv must drive
exactly this set, and the model walks the same table.
"""

# ---------------------------------------------------------------------------
# Enable bits, in the order of heal_seq's en[25:0]
# ---------------------------------------------------------------------------
ENABLES = (
    "rst",                                  # X to OUT1: C3 shorted, OTA1 follower
    "t1v", "t2v",                           # C1, C2 top to Vcm
    "t1x", "t2x",                           # C1, C2 top to X
    "tj",                                   # C1 top to C2 top (share)
    "b1r", "b2r",                           # C1, C2 bottom to Vr
    "b1v", "b2v",                           # C1, C2 bottom to Vcm
    "b1o", "b2o",                           # C1, C2 bottom to OUT1 (O2)
    "b3o", "b3v",                           # C3 bottom to OUT1 / Vcm
    "hav", "hax", "hai", "hao",             # Cha top Vcm / X2, bottom IN / OUT
    "hbv", "hbx", "hbi", "hbo",             # Chb likewise
    "hr",                                   # Cr top to the hold stage's Vcm
    "cs", "cx",                             # OTA1 chopper straight / crossed
    "wi",                                   # tracking band-limit bypass
)
BIT = {name: index for index, name in enumerate(ENABLES)}

# ---------------------------------------------------------------------------
# Phase plan (0-based phase index within a 50-phase conversion)
# ---------------------------------------------------------------------------
BITS = 10
PHASES = 50                 # 200 kS/s at 10 MHz
RE1, BASE1 = 0, 1           # pass 1 reference phase, first slot phase
RE2, BASE2 = 21, 22         # pass 2 (C1 and C2 exchanged)
O1 = 42
O2 = (43, 44, 45)
FREEZE = 46                 # tracking top frozen
SWAP = 47                   # the fresh hold capacitor takes over OUT
BUSY_PHASES = 48            # phases 0..47 belong to the conversion
SETTLE = 48                 # OUT settles through its band limit, valid still low
VALID_PHASE = 49            # OUT holds the new value from here on

# OTA1's chopper is crossed from the share of pass-2 slot 3 until the core
# is idle again, so that the offset weights of the conversion sum to about
# zero: +1 for RE, pass 1 and pass-2 slots 1-2, -1 for slots 3-10 and O2.
CROSS_FROM = (BASE2 + 4, 1)     # pass-2 slot 3, quarter 2 (share)
CROSS_UNTIL = (SETTLE, 1)       # back to straight in the idle phase after the swap
TRACK_FAST = (O1, O2[0], O2[1]) # tracking band limit bypassed; OUT1 filtered in O2's last phase
FIRST_CR = 2                    # phases of Cr on vcmh at the start of the first conversion

# Idle also closes t1x and t2x, so the middle nodes of their stacks sit at
# X's level before the first conversion after reset.
IDLE_CORE = frozenset({"rst", "t1v", "t2v", "t1x", "t2x", "b1v", "b2v", "b3o"})


def code_bit(code, slot):
    """Bit of slot 1..10, MSB first."""
    return (code >> (BITS - slot)) & 1


def _caps(pass_number):
    """(A, B): A takes Vr at the pass's reference phase."""
    return ("1", "2") if pass_number == 1 else ("2", "1")


def _transfer_cap(slot, a, b):
    return b if slot % 2 else a


def _empty_cap(slot, a, b):
    return b if slot == 1 else _transfer_cap(slot - 1, a, b)


def _core_pass(pass_number, phase_in_pass, half, code):
    """Core switches during a pass: its reference phase and ten bit slots."""
    a, b = _caps(pass_number)
    on = {"b3o"}

    if phase_in_pass == 0:
        on |= {f"t{a}v", f"b{a}r", f"t{b}v", f"b{b}v"}
        if pass_number == 1:
            on.add("rst")
        return on

    slot = (phase_in_pass - 1) // 2 + 1
    quarter = 2 * ((phase_in_pass - 1) % 2) + half + 1      # 1..4
    transfer = _transfer_cap(slot, a, b)
    empty = _empty_cap(slot, a, b)

    # bottoms: A keeps Vr until the first share, everything else sits at Vcm
    if slot == 1 and quarter == 1:
        on |= {f"b{a}r", f"b{b}v"}
    else:
        on |= {"b1v", "b2v"}

    if quarter == 1:
        on.add(f"t{empty}v")                # reset the emptied partner
    elif quarter == 2:
        on.add("tj")                        # share on the top plates
    elif quarter == 3:
        on.add(f"t{transfer}x" if code_bit(code, slot) else f"t{transfer}v")
    else:
        on.add(f"t{transfer}x")             # a 0-bit still meets X: C*Vos1 only
    return on


def _chop(phase, half):
    """OTA1's chopper: cx from pass-2 slot 3's share to the idle phase's second half."""
    crossed = CROSS_FROM <= (phase, half) < CROSS_UNTIL
    return {"cx"} if crossed else {"cs"}


def _core(phase, half, code):
    return _core_switches(phase, half, code) | _chop(phase, half)


def _core_switches(phase, half, code):
    if phase == RE1 or BASE1 <= phase < RE2:
        return _core_pass(1, phase - RE1, half, code)
    if phase == RE2 or BASE2 <= phase < O1:
        return _core_pass(2, phase - RE2, half, code)
    if phase == O1:
        return {"t1v", "t2v", "b1v", "b2v", "b3o"}
    if phase == O2[0] and half == 0:
        return {"t1x", "t2x", "b1o", "b2o", "b3o"}
    if phase in O2 or phase in (FREEZE, SWAP):
        return {"t1x", "t2x", "b1o", "b2o", "b3v"}      # quiet through the swap
    return set(IDLE_CORE)


def _hold(phase, half, sel, first):
    """Hold-stage switches, with the tracking band limit's bypass.

    In the first conversion after reset Cr keeps sampling vcmh while OTA2
    takes X2 back from its idle level (FIRST_CR phases).
    """
    fast = {"wi"} if phase in TRACK_FAST else set()
    held = {"hr"} if first and phase < FIRST_CR else set()
    return _hold_switches(phase, half, sel, first) | fast | held


def _hold_switches(phase, half, sel, first=False):
    """Track-and-hold capacitor switches; sel = 0 while Cha holds OUT.

    The tracking capacitor's top freezes a phase before the swap. At the
    swap its bottom moves from IN to OUT and its top joins X2 together,
    while the old capacitor's top leaves X2 for Vcm with its bottom still
    on OUT; no top plate is ever left floating while its bottom moves.
    Cr samples vcmh from the swap to the middle of the phase in which
    valid rises, once OTA2 has settled from the step.
    """
    old, new = ("a", "b") if sel == 0 else ("b", "a")
    holding = {f"h{old}x", f"h{old}o"}
    if phase < O1 and first:
        return holding                                  # the idle holder floats
    if phase < O1:
        return holding | {f"h{new}v"}
    if phase < FREEZE:
        return holding | {f"h{new}v", f"h{new}i"}       # track OUT1 from O1
    if phase == FREEZE:
        return holding | {f"h{new}i"}                   # top frozen
    if phase == SWAP and half == 0:
        return {f"h{new}x", f"h{new}o", f"h{old}v", f"h{old}o", "hr"}
    if phase == SWAP:
        return {f"h{new}x", f"h{new}o", f"h{old}v", "hr"}   # old bottom leaves OUT
    if phase == SETTLE or (phase == VALID_PHASE and half == 0):
        return {f"h{new}x", f"h{new}o", f"h{old}v", "hr"}   # Cr still samples
    return {f"h{new}x", f"h{new}o", f"h{old}v"}


def enables(phase, half, code, sel, converting=True, first=False):
    """Closed switches in a half-phase.

    phase: 0..49 within the conversion; converting = False gives the idle
    state before the first start, in which one hold capacitor holds and
    the other tracks IN.  sel: which hold capacitor holds OUT at the start
    of this conversion (0 = Cha).  The first conversion after reset starts
    with sel flipped against the idle state, so that the tracking
    capacitor takes over from the idle holder at its reference phase, and
    with first = True.
    """
    if not 0 <= phase < PHASES or half not in (0, 1):
        raise ValueError(f"no half-phase {phase}.{half}")
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} out of range")
    if not converting:
        old = "a" if sel == 0 else "b"
        new = "b" if sel == 0 else "a"
        return frozenset(IDLE_CORE | {"cs", f"h{old}x", f"h{old}o", f"h{new}v", f"h{new}i", "hr"})
    return frozenset(_core(phase, half, code) | _hold(phase, half, sel, first))


def word(closed):
    """Pack a set of closed switches into the en[25:0] integer."""
    value = 0
    for name in closed:
        value |= 1 << BIT[name]
    return value


def status(phase, converting=True, valid_before=False):
    """(busy, valid) during a phase; valid is low in the swap phase and the next."""
    if not converting:
        return 0, int(valid_before)
    busy = int(phase < BUSY_PHASES)
    if phase == SWAP:
        valid = 0
    elif phase >= VALID_PHASE:
        valid = 1
    else:
        valid = int(valid_before)
    return busy, valid
