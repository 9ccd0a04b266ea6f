"""pll_ctrl's band search, run on a table of each band's frequency at the preset vctrl."""

import dataclasses
import math

# The same parameters as rtl/pll_ctrl.sv (tests/test_band_search.py reads them from there)
COUNT_CYCLES = 64
KEEP_COUNT = 58
CAL_LOW = 48
CAL_HIGH = 102
COUNT_FULL = 255
BANDS = 8
BITS = (4, 2, 1)


class SearchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    band: int
    count: int
    kept: bool


@dataclasses.dataclass(frozen=True)
class Search:
    band: int
    count: int
    steps: tuple

    @property
    def failed(self):
        """Whether pll_ctrl raises cal_fail at the end of this search."""
        return not CAL_LOW <= self.count <= CAL_HIGH

    def describe(self):
        return ", ".join(f"band {step.band} counts {step.count}" for step in self.steps)

    @property
    def unsure(self):
        """The bands whose step would go the other way on a count one higher, which fb's phase in the window can give.

        Such a band counts one under the keep count, or is the band found one under CAL_LOW or at CAL_HIGH.
        """
        found = [step.band for step in self.steps if step.count == KEEP_COUNT - 1]
        if self.count in (CAL_LOW - 1, CAL_HIGH):
            found.append(self.band)
        return sorted(set(found))


def count(frequency, target):
    """The fb edges that pll_ctrl counts in a band at this preset frequency, 0 for a ring that stops (None or 0).

    fb runs at frequency/N against a target of N reference cycles, so the 64-cycle window holds 64*frequency/target
    fb periods. The sampled count is their whole number or one more, by fb's phase in the window, and we take the
    whole number, so a band that reaches 58 only by its phase is refused.
    """
    if frequency is None or frequency == 0:
        return 0
    if not (math.isfinite(frequency) and frequency > 0 and math.isfinite(target) and target > 0):
        raise SearchError(f"a band frequency of {frequency!r} Hz or a target of {target!r} Hz is not a positive number")
    # a frequency of exactly 58/64 of the target must count 58, not 57.999999
    return min(COUNT_FULL, math.floor(COUNT_CYCLES * frequency / target + 1e-9))


def walk(count_of):
    """The search over band bits from the top, as ctrl_sequencer runs it, with count_of(band) giving each count.

    A bit is kept when its band counts KEEP_COUNT or more. The band found has its own count from the step that kept
    it, and band 0, which no step counts, is counted a fourth time when every bit is refused.
    """
    band = 0
    steps = []
    for bit in BITS:
        trial = band | bit
        counted = count_of(trial)
        kept = counted >= KEEP_COUNT
        steps.append(Step(trial, counted, kept))
        if kept:
            band = trial
    if band == 0:
        steps.append(Step(0, count_of(0), False))
    return Search(band, next(step.count for step in reversed(steps) if step.band == band), tuple(steps))


def search(counts):
    """The search on a table of eight counts, band 0 first."""
    counts = list(counts)
    if len(counts) != BANDS or any(not isinstance(value, int) or not 0 <= value <= COUNT_FULL for value in counts):
        raise SearchError(f"a band table needs {BANDS} counts from 0 to {COUNT_FULL}, not {counts}")
    return walk(counts.__getitem__)


def counts(frequencies, target):
    """Each band's count, with a band left out (None) or missing at the end of the list counted as stopped."""
    frequencies = list(frequencies)
    if len(frequencies) > BANDS:
        raise SearchError(f"a band table has {BANDS} bands, not {len(frequencies)}")
    return [count(frequency, target) for frequency in frequencies + [None] * (BANDS - len(frequencies))]


def check(found, target):
    """The search as found, or SearchError where pll_ctrl would raise cal_fail at its end."""
    if found.failed:
        raise SearchError(f"pll_ctrl would raise cal_fail at {target / 1e9:g} GHz: the search ends on band {found.band}, "
                          f"whose count of {found.count} lies outside {CAL_LOW} to {CAL_HIGH} ({found.describe()})")
    return found


def choose(frequencies, target):
    """The band pll_ctrl finds for the target, or SearchError where it would raise cal_fail."""
    return check(search(counts(frequencies, target)), target)


class _Unknown(Exception):
    pass


def branches(count_of, both_ways=False):
    """Every band that the search counts, in the order it counts them.

    With both_ways, a step whose band counts one under the keep count is also followed as kept, since fb's phase in
    the window can give that band one count more (Search.unsure).
    """
    counted = []

    def go(band, index):
        if index == len(BITS):
            if band == 0:
                counted.append(0)
                count_of(0)
            return
        trial = band | BITS[index]
        counted.append(trial)
        value = count_of(trial)
        go(trial if value >= KEEP_COUNT else band, index + 1)
        if both_ways and value == KEEP_COUNT - 1:
            go(trial, index + 1)

    go(0, 0)
    return list(dict.fromkeys(counted))


def needed(frequencies, targets, both_ways=False):
    """The first band that a search for any of the targets counts and the table does not hold yet (None), or None once
    it holds them all. targets is one frequency or several."""
    frequencies = list(frequencies) + [None] * (BANDS - len(frequencies))
    targets = [targets] if isinstance(targets, (int, float)) else list(targets)
    if not targets:
        raise SearchError("no target frequency to search for")

    for target in targets:
        def count_of(band):
            if frequencies[band] is None:
                raise _Unknown(band)
            return count(frequencies[band], target)

        try:
            branches(count_of, both_ways)
        except _Unknown as unknown:
            return unknown.args[0]
    return None
