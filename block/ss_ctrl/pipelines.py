# ---------------------------------------------------------------------------
# pipelines.py   selecting stage and pipeline models for cocotb
# ---------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Event, First, Timer


def level(handle, index=0):
    """Bit index of a port, with X or Z read as 1. Power-up drives every
    sleep high, so an unknown sleep is taken as asleep."""
    text = str(handle.value)
    found = text[len(text) - 1 - index]
    return int(found) if found in "01" else 1


class Bus:
    """An input vector of the block that several models drive bit by bit."""

    def __init__(self, handle, value):
        self.handle = handle
        self.value = value
        handle.value = value

    def drive(self, index, value):
        self.value = self.value & ~(1 << index) | value << index
        self.handle.value = self.value


class Follower:
    """Applies target() delay_ps after each move of the target, as a
    transport delay."""

    def __init__(self, watched, target, apply, delay_ps):
        self.watched = watched
        self.target = target
        self.apply = apply
        self.delay_ps = delay_ps
        self.changed = Event()
        self.scheduled = None
        cocotb.start_soon(self.run())

    def poke(self):
        self.changed.set()

    async def run(self):
        while True:
            wanted = self.target()
            if wanted != self.scheduled:
                self.scheduled = wanted
                cocotb.start_soon(self.later(wanted, self.delay_ps))
            self.changed.clear()
            await First(*[handle.value_change for handle in self.watched], self.changed.wait())

    async def later(self, wanted, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.apply(wanted)


# ---------------------------------------------------------------- selecting stage
class SelectingStage:
    """The stage that drives sel_l. SEL(i) is 0 while its sleep is high and
    the requested bit otherwise. sleeps[i] is the (handle, bit) that sleeps
    SEL(i), so the shared stage has (slp_in, 0) on every bit and the
    forbidden wiring has (slp, i) on bit i."""

    def __init__(self, dut, sleeps, delays_ps):
        self.request = 0
        self.bus = Bus(dut.sel_l, 0)
        self.bits = []
        for index, (handle, bit) in enumerate(sleeps):
            self.bits.append(Follower(
                [handle],
                lambda index=index, handle=handle, bit=bit: 0 if level(handle, bit) else (self.request >> index) & 1,
                lambda value, index=index: self.bus.drive(index, value),
                delays_ps[index]))

    def ask(self, request):
        self.request = request
        for follower in self.bits:
            follower.poke()

    def set_delays(self, delays_ps):
        for follower, delay_ps in zip(self.bits, delays_ps):
            follower.delay_ps = delay_ps


# ---------------------------------------------------------------- pipelines
class Pipelines:
    """The pipelines as the block sees them. A slept pipeline is NULL (rails
    00, ko_l = 1, RFD). An awake one passes the DATA bit it is given to its
    rails and goes RFN, with its function, registers and completion folded
    into one delay. NULL comes back only through slp, because slp_in is the
    stage's NULL request."""

    def __init__(self, dut, delays_ps):
        count = len(delays_ps)
        self.data = [0] * count
        self.ko = Bus(dut.ko_l, (1 << count) - 1)
        self.true = Bus(dut.d_t_l, 0)
        self.false = Bus(dut.d_f_l, 0)
        self.pipes = [Follower([dut.slp],
                               lambda index=index: self.state(dut, index),
                               lambda state, index=index: self.drive(index, state),
                               delays_ps[index])
                      for index in range(count)]

    def state(self, dut, index):
        """(d_t, d_f, ko) that pipeline index settles to."""
        if level(dut.slp, index):
            return 0, 0, 1
        return self.data[index], 1 - self.data[index], 0

    def drive(self, index, state):
        true, false, ko = state
        self.true.drive(index, true)
        self.false.drive(index, false)
        self.ko.drive(index, ko)

    def give(self, data):
        """DATA bit of each pipeline, taken up when it is awake."""
        self.data = list(data)
        for pipe in self.pipes:
            pipe.poke()

    def set_delays(self, delays_ps):
        for pipe, delay_ps in zip(self.pipes, delays_ps):
            pipe.delay_ps = delay_ps
