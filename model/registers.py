# ------------------------------------------------------------------------------
# registers.py    register addresses and fields of laneclock_ctrl
# ------------------------------------------------------------------------------

# Must match rtl/address_map.sv; tests/test_registers.py compares the two.
ADDRESS = {
    "WORD":    0x0,
    "MODE":    0x1,
    "SEARCH":  0x2,
    "DELTA":   0x3,
    "BAND":    0x4,
    "CAPS":    0x5,
    "KP_ACQ":  0x6,
    "KI_ACQ":  0x7,
    "KP_TRK":  0x8,
    "KI_TRK":  0x9,
    "TRAVEL":  0xA,
    "PRESET":  0xB,
    "STARTUP": 0xC,
    "STATUS":  0xD,
    "CODES":   0xE,
    "COUNT":   0xF,
}

A_WORD, A_MODE, A_SEARCH, A_DELTA = (ADDRESS[n] for n in ("WORD", "MODE", "SEARCH", "DELTA"))
A_BAND, A_CAPS = ADDRESS["BAND"], ADDRESS["CAPS"]
A_KP_ACQ, A_KI_ACQ, A_KP_TRK, A_KI_TRK = (ADDRESS[n] for n in ("KP_ACQ", "KI_ACQ", "KP_TRK",
                                                               "KI_TRK"))
A_TRAVEL, A_PRESET, A_STARTUP = ADDRESS["TRAVEL"], ADDRESS["PRESET"], ADDRESS["STARTUP"]
A_STATUS, A_CODES, A_COUNT = ADDRESS["STATUS"], ADDRESS["CODES"], ADDRESS["COUNT"]

# ---------------------------------------------------------------- start-up waits
# Reset values of STARTUP in reference cycles, each wait lasting one more
# (rtl/regs.sv; tests/test_registers.py compares them). The start-up and
# fit decks take their timing from here.
WAIT_CHARGE, WAIT_START, WAIT_RING = 10, 4, 11
REF_PERIOD_S = 10e-9
CHARGE_S = (WAIT_CHARGE + 1) * REF_PERIOD_S
START_HOLD_S = (WAIT_START + 1) * REF_PERIOD_S

# ---------------------------------------------------------------- operating point
# Reset values of SEARCH and DELTA (rtl/regs.sv; tests/test_registers.py
# compares them). Every bench, the fit and the model take the search code
# P_s and the fine loop's start code P_f = P_s - delta from here.
SEARCH_CODE = 272
DELTA = 20
FINE_START_CODE = SEARCH_CODE - DELTA
WORD_TOP = 8                    # the highest word, 800 MHz, where power and spacing are judged

# Count samples that the search discards after its go, before it takes its
# first difference (SETTLE_START in rtl/band_search.sv; tests/test_registers.py
# compares them). The counter bench judges that first difference.
SEARCH_DISCARDS = 3

# ---------------------------------------------------------------- fields
MODE_FIXED = 0x0001
MODE_RESTART_ON_LOSS = 0x0002
BAND_OVERRIDE = 0x8000
STATUS_SEQUENCE_MASK = 0x00E0
STATUS_SEQUENCE_SHIFT = 5

# filter gain registers by the names the benches use
GAIN_ADDRESS = {"kp_acquire": A_KP_ACQ, "ki_acquire": A_KI_ACQ,
                "kp_track": A_KP_TRK, "ki_track": A_KI_TRK}
