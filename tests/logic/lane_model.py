import bisect
import random

COMPARATORS = ("s0", "s1", "u0", "u1", "l0", "l1")
TRIM_BITS = 7
PAIR_TRIM_BITS = len(COMPARATORS) * TRIM_BITS


def prbs7(start=0x7F):
    """PRBS7 bits (x^7 + x^6 + 1), state bit 0 newest, as the RTL generates them."""
    state = start
    while True:
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        yield bit


def trim_code(bits):
    """Sign-magnitude trim pins t6..t0 to the code -63..+63."""
    magnitude = bits & 0x3F
    return magnitude if bits & 0x40 else -magnitude


class Sampling:
    """Cursors of both phases over the sampling instant, from the case's grid, on one frame of cursor
    positions so that neighbouring points can be interpolated."""

    NAMES = ("a", "b", "x")

    def __init__(self, sampling):
        try:
            offsets = [float(v) for v in sampling["offsets_ps"]]
            points = sampling["phases"]
            self.trim_ps = [float(v) for v in sampling["trim_ps"]]
            self.mid_code = int(sampling["mid_code"])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"sampling grid is missing or garbled: {error!r}") from None
        if len(offsets) < 2 or any(b <= a for a, b in zip(offsets, offsets[1:])):
            raise ValueError("sampling offsets must be at least two, rising")
        if len(points) != len(offsets) or any(len(point) != 2 for point in points):
            raise ValueError("sampling grid needs both phases at every offset")
        if len(self.trim_ps) != 64 or self.trim_ps[self.mid_code] != 0.0:
            raise ValueError("trim table needs 64 delays, zero at the mid code")
        self.offsets = offsets
        self.first = max(int(phase["first"]) for point in points for phase in point)
        size = self.first + max(len(phase.get(name, [])) - int(phase["first"])
                                for point in points for phase in point for name in self.NAMES)
        self.table = []
        for point in points:
            aligned = []
            for phase in point:
                shift = self.first - int(phase["first"])
                cursors = {}
                for name in self.NAMES:
                    values = [0.0] * size
                    for j, value in enumerate(phase.get(name, [])):
                        values[shift + j] = float(value)
                    cursors[name] = values
                aligned.append(cursors)
            self.table.append(aligned)

    def cursors(self, instant_ps):
        """Both phases' cursors at an instant from the eye centre, linear between grid points and held
        beyond its ends."""
        offsets = self.offsets
        if instant_ps <= offsets[0]:
            return [dict(phase, first=self.first) for phase in self.table[0]]
        if instant_ps >= offsets[-1]:
            return [dict(phase, first=self.first) for phase in self.table[-1]]
        k = bisect.bisect_right(offsets, instant_ps) - 1
        weight = (instant_ps - offsets[k]) / (offsets[k + 1] - offsets[k])
        phases = []
        for before, after in zip(self.table[k], self.table[k + 1]):
            phase = {name: [(1 - weight) * u + weight * v for u, v in zip(before[name], after[name])]
                     for name in self.NAMES}
            phases.append(phase | {"first": self.first})
        return phases


class Pair:
    def __init__(self, entry, index, sampling):
        self.index = index
        self.sampling = sampling
        self.skew_ps = float(entry["skew_ps"])
        self.by_code = {}
        self.code = None
        self.phases = None
        self.at_code(sampling.mid_code)
        self.tables = {}
        for name in COMPARATORS:
            tables = entry["comparators"][name]
            ref16 = tables.get("trip_ref16_mv", tables["trip_ref0_mv"])
            if name.startswith("s"):
                ref16 = tables["trip_ref0_mv"]
            self.tables[name] = {0: tables["trip_ref0_mv"], 16: ref16}
        self.a = []
        self.ab = []
        aggressor = prbs7()
        for _ in range(17 * index + 5):
            next(aggressor)
        self.aggressor = aggressor
        self.g = []

    def instant_ps(self, code):
        """Sampling instant at a phase code, from the eye centre."""
        return self.skew_ps + self.sampling.trim_ps[code]

    def at_code(self, code):
        if code != self.code:
            if code not in self.by_code:
                self.by_code[code] = self.sampling.cursors(self.instant_ps(code))
            self.code = code
            self.phases = self.by_code[code]

    def send(self, a_bit, b_bit, enabled):
        level = (1 if a_bit else -1) if enabled else 0
        self.a.append(level)
        self.ab.append(level * b_bit)
        self.g.append(1 if next(self.aggressor) else -1)

    def voltage(self, n):
        """Line voltage (mV) at symbol n, sampled in the phase n & 1."""
        phase = self.phases[n & 1]
        first = phase["first"]
        last = len(self.a)
        v = 0.0
        for j, (ca, cb) in enumerate(zip(phase["a"], phase["b"])):
            k = n - j + first
            if 0 <= k < last:
                v += ca * self.a[k] + cb * self.ab[k]
        for j, cx in enumerate(phase.get("x", [])):
            k = n - j + first
            if 0 <= k < last:
                v += cx * self.g[k]
        return v

    def trip(self, name, code, reference):
        table = self.tables[name].get(reference)
        if table is None:
            raise ValueError(f"pair {self.index}: reference code {reference} has no trip table")
        return table[code + 63]


class Lane:
    """Serialiser, line, six comparators a pair and deserialiser of eight pairs, one ck2 group at a time."""

    def __init__(self, case, seed=7, shift=0):
        self.noise_mv = float(case["noise_mv"])
        self.rng = random.Random(seed)
        if "sampling" not in case:
            raise ValueError("the training case has no sampling grid")
        sampling = Sampling(case["sampling"])
        self.pairs = [Pair(entry, index, sampling) for index, entry in enumerate(case["pairs"])]
        # the receiver reads far enough behind the transmitter that every precursor has been sent
        self.latency = max(3, (sampling.first + 3) // 4 + 2)
        self.shift = shift
        self.groups = 0
        self.flips = {}
        self.stuck = {}
        self.trim_bits = None
        self.codes = None

    def transmit(self, d_a, d_b, enable):
        """One ck2 group from the TX logic: d0 leaves first."""
        for pair in self.pairs:
            for k in range(4):
                bit = 4 * pair.index + k
                pair.send((d_a >> bit) & 1, (d_b >> bit) & 1, enable)
        self.groups += 1

    def first_symbol(self):
        return 4 * (self.groups - self.latency) + self.shift

    def decide(self, pair, name, v, code, reference):
        return 1 if v + self.rng.gauss(0.0, self.noise_mv) > pair.trip(name, code, reference) else 0

    def receive(self, cal, mode, reference, trim, phase_codes):
        """qa and qb of every pair for the next ck2 group, in the deserialiser's order qa0..qa3."""
        if trim != self.trim_bits:
            self.trim_bits = trim
            self.codes = [[trim_code((trim >> (PAIR_TRIM_BITS * p + TRIM_BITS * c)) & 0x7F)
                           for c in range(len(COMPARATORS))] for p in range(len(self.pairs))]
        q_a = 0
        q_b = 0
        start = self.first_symbol()
        for pair in self.pairs:
            p = pair.index
            isolated = (cal >> p) & 1
            select = (mode >> (2 * p)) & 3
            ref = (reference >> (5 * p)) & 0x1F
            codes = self.codes[p]
            pair.at_code((phase_codes >> (6 * p)) & 0x3F)
            if select == 3:
                raise ValueError(f"pair {p}: deserialiser mode o1 o0 = 11 is not defined")
            for k in range(4):
                n = start + k
                phase = n & 1
                v = 0.0 if isolated or n < 0 else pair.voltage(n)
                s = self.decide(pair, COMPARATORS[phase], v, codes[phase], 0)
                d1 = self.decide(pair, COMPARATORS[2 + phase], v, codes[2 + phase], ref)
                d2 = self.decide(pair, COMPARATORS[4 + phase], v, codes[4 + phase], ref)
                b = (1 - (d1 ^ d2)) if select == 0 else d1 if select == 1 else d2
                flip = self.flips.pop((p, n), None)
                if flip == "a":
                    s ^= 1
                elif flip == "b":
                    b ^= 1
                if p in self.stuck:
                    bit, value = self.stuck[p]
                    if bit == "a":
                        s = value
                    else:
                        b = value
                q_a |= s << (4 * p + k)
                q_b |= b << (4 * p + k)
        return q_a, q_b

    def eye(self, p, name, first, last):
        """Error-free interval of trip points for a magnitude comparator over the symbols sent in [first, last)."""
        pair = self.pairs[p]
        phase = int(name[1])
        positive = name[0] == "u"
        low, high = -1e9, 1e9
        for n in range(max(first, 0), last):
            if n & 1 != phase or pair.a[n] == 0 or (pair.a[n] > 0) != positive:
                continue
            v = pair.voltage(n)
            outer = pair.ab[n] != 0
            # D1 must be high on +3 and low on +1; D2 high on -1 and low on -3
            if positive == outer:
                high = min(high, v)
            else:
                low = max(low, v)
        return low, high
