import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lane_model import Lane

CK2_PS = 500
WORD_PS = 4 * CK2_PS
CFG_PS = 8000
RX_CLOCK_DELAY_PS = 125
PAIRS = 8
STATES = ("idle", "calibrate", "lock", "search", "check", "mission", "align", "fail")
COMPARATORS = ("s0", "s1", "u0", "u1", "l0", "l1")

CONTROL = 0x000
STATUS = 0x001
TIMEOUT = 0x003
PAIR_STATUS = 0x010
TRIM_SU = 0x020
TRIM_L = 0x030
COUNT = 0x100
MARKER_A = 0xBB44


def load_case(path):
    return json.loads(Path(path).read_text())


def signed_trim(bits):
    magnitude = bits & 0x3F
    return magnitude if bits & 0x40 else -magnitude


def pair_fields(word):
    return {"state": STATES[word & 7], "locked": (word >> 3) & 1, "timed_out": (word >> 4) & 1,
            "retried": (word >> 5) & 1, "search_valid": (word >> 6) & 1, "fail": (word >> 7) & 1,
            "cal_flags": (word >> 8) & 0x3F, "found": (word >> 14) & 1, "aligned": (word >> 15) & 1,
            "shift": (word >> 16) & 0xF, "reference": (word >> 20) & 0x1F, "phase_code": (word >> 25) & 0x3F,
            "phase_flag": (word >> 31) & 1}


class Bench:
    """Both dies of eight pairs around the behavioural lane, with register access on clk_cfg."""

    def __init__(self, dut, case, shift=0, seed=7):
        self.dut = dut
        self.lane = Lane(case, seed=seed, shift=shift)
        self.rx_clock = Clock(dut.ck2rx, CK2_PS, unit="ps")
        self.tx_clock = Clock(dut.ck2tx, CK2_PS, unit="ps")
        self.cfg_clock = Clock(dut.clk_cfg, CFG_PS, unit="ps")
        self.rx_release_ps = None
        self.mission_count = 0

    async def start(self, ck2=True):
        """Starts clk_cfg with both dies in reset, and both ck2 clocks unless ck2 is false."""
        dut = self.dut
        dut.tx_rst_n.value = 0
        dut.rx_rst_n.value = 0
        for die in ("tx", "rx"):
            getattr(dut, f"{die}_address").value = 0
            getattr(dut, f"{die}_write_data").value = 0
            getattr(dut, f"{die}_write").value = 0
        dut.tx_data_a.value = 0
        dut.tx_data_b.value = 0
        dut.rx_q_a.value = 0
        dut.rx_q_b.value = 0
        dut.ck2rx.value = 0
        if not ck2:
            dut.ck2tx.value = 0
            self.cfg_clock.start()
            await Timer(20 * CK2_PS, unit="ps")
            return
        self.tx_clock.start()
        self.cfg_clock.start()
        await self.start_rx_clock()
        await Timer(20 * CK2_PS, unit="ps")

    async def start_rx_clock(self):
        await Timer(RX_CLOCK_DELAY_PS, unit="ps")
        self.rx_clock.start()
        cocotb.start_soon(self.transmit_loop())
        cocotb.start_soon(self.receive_loop())

    async def start_ck2(self):
        """Starts the transmitter's ck2 and, as it is forwarded, the receiver's, both dies out of reset."""
        self.tx_clock.start()
        await self.start_rx_clock()

    async def release_without_ck2(self):
        self.dut.tx_rst_n.value = 1
        self.dut.rx_rst_n.value = 1
        self.rx_release_ps = get_sim_time("ps")

    async def transmit_loop(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.ck2tx)
            self.lane.transmit(int(dut.tx_d_a.value), int(dut.tx_d_b.value), int(dut.tx_enable.value))

    async def receive_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ck2rx)
            q_a, q_b = self.lane.receive(int(dut.rx_cal.value), int(dut.rx_mode.value),
                                         int(dut.rx_reference.value), int(dut.rx_trim.value),
                                         int(dut.rx_phase.value))
            dut.rx_q_a.value = q_a
            dut.rx_q_b.value = q_b

    def handles(self):
        rx = self.dut.rx
        pairs = [rx.pair[p].pair_logic for p in range(PAIRS)]
        return ([pair.control.state for pair in pairs],
                [(pair.checker_a.locked, pair.checker_b.locked, pair.checker_a.checking, pair.checker_b.checking)
                 for pair in pairs])

    async def monitor(self):
        """Per word clock: state sequence of every pair and the rules that training keeps."""
        dut = self.dut
        state_handles, checker_handles = self.handles()
        previous = ["idle"] * PAIRS
        lock_words = [0] * PAIRS
        self.states = [[] for _ in range(PAIRS)]
        self.cal_codes = [None] * PAIRS
        self.violations = []
        self.locked_seen = [False] * PAIRS
        while True:
            await FallingEdge(dut.rx_word_clk)
            word = round(self.word_clocks())
            reference = int(dut.rx_reference.value)
            cal = int(dut.rx_cal.value)
            trim = int(dut.rx_trim.value)
            for p in range(PAIRS):
                state = STATES[int(state_handles[p].value)]
                checkers = [int(handle.value) for handle in checker_handles[p]]
                if checkers[0] and checkers[1]:
                    self.locked_seen[p] = True
                if state != previous[p]:
                    self.states[p].append((word, state))
                    if previous[p] == "search" and state not in ("check", "calibrate"):
                        self.violations.append(f"pair {p}: search left for {state} at word {word}, not the final check")
                lock_words[p] = lock_words[p] + 1 if state == "lock" else 0
                if lock_words[p] >= 2:
                    if (reference >> (5 * p)) & 0x1F != 16 or (cal >> p) & 1:
                        self.violations.append(f"pair {p}: lock wait at word {word} with reference code "
                                               f"{(reference >> (5 * p)) & 0x1F}, cal {(cal >> p) & 1}")
                    self.cal_codes[p] = [signed_trim((trim >> (42 * p + 7 * c)) & 0x7F) for c in range(6)]
                if state == "search" and previous[p] == "search" and checkers != [1, 1, 1, 1]:
                    self.violations.append(f"pair {p}: checkers lost lock or sequence during the search at word {word}")
                previous[p] = state

    async def tracer(self, trace, every_words):
        while True:
            await self.wait_words(every_words)
            trace.append(self.snapshot())

    def mission_words(self):
        """Word clocks from RX release to mission of every pair, from the monitor, or None."""
        reached = []
        for history in self.states:
            words = [word for word, state in history if state == "mission"]
            if not words or history[-1][1] not in ("mission", "align"):
                return None
            reached.append(words[0])
        return max(reached)

    def mission_word(self, p, n):
        return ((n * 0x9E37 + p * 0x1234 + 0x55) & 0xFFFF, ((n * 0x3C6F) ^ (p * 0x111) ^ 0xA5A5) & 0xFFFF)

    async def mission_source(self):
        """Mission data for the TX, a new word on every TX word clock."""
        dut = self.dut
        n = 0
        while True:
            await RisingEdge(dut.tx_word_clk)
            a = b = 0
            for p in range(PAIRS):
                word_a, word_b = self.mission_word(p, n)
                a |= word_a << (16 * p)
                b |= word_b << (16 * p)
            dut.tx_data_a.value = a
            dut.tx_data_b.value = b
            n += 1
            self.mission_count = n

    async def mission_sink(self):
        dut = self.dut
        self.received = [[] for _ in range(PAIRS)]
        while True:
            await FallingEdge(dut.rx_word_clk)
            valid = int(dut.rx_data_valid.value)
            if valid:
                a = int(dut.rx_data_a.value)
                b = int(dut.rx_data_b.value)
                for p in range(PAIRS):
                    if (valid >> p) & 1:
                        self.received[p].append(((a >> (16 * p)) & 0xFFFF, (b >> (16 * p)) & 0xFFFF))

    def mission_errors(self, p, least=16):
        """Received words that break the sent sequence, or None when fewer than least words arrived."""
        words = self.received[p]
        if len(words) < least:
            return None
        starts = [n for n in range(self.mission_count) if self.mission_word(p, n) == words[0]]
        if not starts:
            return len(words)
        return sum(1 for k, word in enumerate(words) if self.mission_word(p, starts[0] + k) != word)

    async def stop_rx_clock(self, words=None):
        """Stops the forwarded clock, for good or for a number of word clocks, restarting on its own phase."""
        self.rx_clock.stop()
        if words is None:
            return
        now = get_sim_time("ps")
        restart = now + words * WORD_PS
        restart += (RX_CLOCK_DELAY_PS - restart) % CK2_PS
        await Timer(restart - now, unit="ps")
        self.rx_clock.start()

    async def reset_tx(self, words):
        self.dut.tx_rst_n.value = 0
        await self.wait_words(words)
        await self.release_tx()

    async def release_tx(self):
        await FallingEdge(self.dut.ck2tx)
        self.dut.tx_rst_n.value = 1

    async def release_rx(self, delay_ck2=0):
        for _ in range(delay_ck2 + 1):
            await FallingEdge(self.dut.ck2rx)
        self.dut.rx_rst_n.value = 1
        self.rx_release_ps = get_sim_time("ps")

    def word_clocks(self):
        return (get_sim_time("ps") - self.rx_release_ps) / WORD_PS

    async def wait_words(self, words):
        if words > 0:
            await Timer(words * WORD_PS, unit="ps")

    async def write(self, die, address, data):
        """Writes a register; returns the time of the clk_cfg edge that takes the write."""
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        getattr(dut, f"{die}_address").value = address
        getattr(dut, f"{die}_write_data").value = data
        getattr(dut, f"{die}_write").value = 1
        await FallingEdge(dut.clk_cfg)
        getattr(dut, f"{die}_write").value = 0
        return get_sim_time("ps") - CFG_PS // 2

    async def record_groups(self, clock, signal, groups):
        """Pair 0's four bits of signal at each fall of clock, with its time."""
        while True:
            await FallingEdge(clock)
            groups.append((get_sim_time("ps"), int(signal.value) & 0xF))

    async def read(self, die, address):
        dut = self.dut
        await FallingEdge(dut.clk_cfg)
        getattr(dut, f"{die}_address").value = address
        await FallingEdge(dut.clk_cfg)
        value = getattr(dut, f"{die}_read_data").value
        if not value.is_resolvable:
            raise AssertionError(f"{die} register {address:#x} reads {value}")
        return int(value)

    async def pair_status(self, p):
        return pair_fields(await self.read("rx", PAIR_STATUS + p))

    async def status(self):
        word = await self.read("rx", STATUS)
        return {"clock_present": word & 1, "fail": (word >> 8) & 0xFF, "mission": (word >> 16) & 0xFF,
                "aligned": (word >> 24) & 0xFF}

    async def trims(self, p):
        su = await self.read("rx", TRIM_SU + p)
        low = await self.read("rx", TRIM_L + p)
        bits = su | (low << 28)
        return {name: signed_trim((bits >> (7 * c)) & 0x7F) for c, name in enumerate(COMPARATORS)}

    async def count(self, p, bit, slot):
        return await self.read("rx", COUNT + 32 * p + 16 * bit + slot)

    async def counts(self, p, bit):
        return [await self.count(p, bit, slot) for slot in range(16)]

    async def train(self, limit_words=4096, poll_words=32):
        """Waits until every pair is in mission or failed; returns the word clocks from RX release."""
        while self.word_clocks() < limit_words:
            await self.wait_words(poll_words)
            status = await self.status()
            if (status["mission"] | status["fail"]) == 0xFF:
                return self.word_clocks()
        return None

    def snapshot(self):
        dut = self.dut
        trim = int(dut.rx_trim.value)
        reference = int(dut.rx_reference.value)
        cal = int(dut.rx_cal.value)
        phase = int(dut.rx_phase.value)
        return {"word_clock": round(self.word_clocks(), 1),
                "pairs": [{"cal": (cal >> p) & 1, "reference": (reference >> (5 * p)) & 0x1F,
                           "phase": (phase >> (6 * p)) & 0x3F,
                           "codes": [signed_trim((trim >> (42 * p + 7 * c)) & 0x7F) for c in range(6)]}
                          for p in range(PAIRS)]}


def bit_times(groups):
    """Bits in the order sent, each with the time of its group, from (time_ps, nibble) groups that send
    bit 0 first."""
    bits = []
    last_ps = None
    for time_ps, nibble in groups:
        if not 0 <= nibble <= 15:
            raise ValueError(f"group {nibble} at {time_ps} ps is not four bits")
        if last_ps is not None and time_ps <= last_ps:
            raise ValueError(f"group at {time_ps} ps does not follow {last_ps} ps")
        last_ps = time_ps
        bits.extend((time_ps, (nibble >> k) & 1) for k in range(4))
    return bits


def word_positions(bits, word):
    return [j for j in range(len(bits) - 15) if sum(bits[j + k][1] << k for k in range(16)) == word]


def word_start_ps(groups, word, after_ps):
    """Time of the group that carries the first bit of the earliest copy of word sent after after_ps."""
    bits = bit_times(groups)
    starts = [bits[j][0] for j in word_positions(bits, word) if bits[j][0] > after_ps]
    if not starts:
        raise ValueError(f"no {word:#06x} after {after_ps} ps")
    return starts[0]


def word_end_ps(groups, word, before_ps):
    """Time of the group that completes the latest copy of word sent by before_ps."""
    bits = bit_times(groups)
    ends = [bits[j + 15][0] for j in word_positions(bits, word) if bits[j + 15][0] <= before_ps]
    if not ends:
        raise ValueError(f"no {word:#06x} by {before_ps} ps")
    return ends[-1]
