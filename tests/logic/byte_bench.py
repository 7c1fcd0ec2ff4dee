import copy
import json
import os
import resource
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer

from heath import logic
from heath.model import passing_window
from heath.plant import BytePlant, Codes, prbs_burst

# Every time of the bench is a whole number of unit intervals, so a plant at another rate
# sees the same cycles. The plant files of tests/cases are at 8 Gb/s.
UI_PS = int(os.environ.get("HEATH_UI_PS", "125"))
TX_PERIOD_PS = 8 * UI_PS
CORE_PERIOD_PS = 16 * UI_PS
# the core clock comes from a divider on the transmit clock, so its edges lag
CORE_LAG_PS = UI_PS * 2 // 5

# The bench's usual line delays each slot by 360 UI from its 1 GHz transmit word to the
# receive latches, and the release register is set to match.
LINE_DELAY_PS = 360 * UI_PS
RELEASE_CYCLES = 22
# lines of the datasheet's Latency table: 525 ps to the pad, 700 ps to tap 4 or 400 ps to
# tap 1, and about 100 ps of receiver
PACKAGE4_LINE_PS = 1325
PACKAGE1_LINE_PS = 1025
# receive path from the pads to the first FIFO read, in the datasheet's R = ROUND_TRIP - P - 5
RECEIVE_PATH_CYCLES = 5
DESER_LATENCY_PS = 12 * UI_PS
HALF_WORD_PS = 4 * UI_PS
TAIL_UI = 8
WORD_PHASES_PS = tuple(UI_PS * (12 + 50 * lane) // 25 for lane in range(8))
DESER_FILL = (3, 6, 1, 0, 5, 2, 7, 4)
TRAINING_WORDS = 16
TRIM_TIMEOUT_CYCLES = 16384
POLL_PS = 4000
# training and deskews end in done or fail, which wake the bench, so their timer only bounds a hang
PHASE_POLL_PS = 1000000
# INTERVAL counts units of 1,024 core cycles, from the entry into Done or from its own write
INTERVAL_CYCLES = 1024
INTERVAL_PS = INTERVAL_CYCLES * CORE_PERIOD_PS
# a due deskew shows its first code this many cycles after the entry into Done or the write
FROM_DONE_CYCLES = 1
FROM_WRITE_CYCLES = 2

WORKDIR = Path(os.environ.get("HEATH_LOGIC_DIR", logic.ROOT / "build" / "logic"))
PLANT_DIR = Path(os.environ.get("HEATH_PLANT_DIR", logic.CASES))


class BenchError(AssertionError):
    pass


def bench_plant(path):
    plant = BytePlant.from_file(path)
    if abs(plant.ui_s * 1e12 - UI_PS) > 1e-6:
        raise BenchError(f"{path} holds a plant at a {plant.ui_s * 1e12:g} ps unit interval, the bench runs at {UI_PS} ps")
    return plant


def load_plant(corner):
    return bench_plant(PLANT_DIR / f"plant_{corner}.json")


def now_ps():
    return int(get_sim_time("ps"))


def field(value, lane, width):
    return (value >> (width * lane)) & ((1 << width) - 1)


async def power_up(dut):
    """Inputs low, reset asserted, both clocks running."""
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i", "rx_clk_i", "rx_word_i",
                 "cmp_p_i", "cmp_n_i"):
        getattr(dut, name).value = 0
    dut.rst_ni.value = 0

    # the simulator toggles both clocks itself, with no Python call at each edge
    Clock(dut.clk_tx_i, TX_PERIOD_PS, unit="ps", impl="gpi").start()
    await Timer(CORE_LAG_PS, unit="ps")
    Clock(dut.clk_i, CORE_PERIOD_PS, unit="ps", impl="gpi").start()


class Byte:
    """The logic closed around the plant: serializers, line, receivers, deserializers and registers."""

    def __init__(self, dut, plant, seed, line_ps=LINE_DELAY_PS):
        self.dut = dut
        self.plant = plant
        self.line_ps = line_ps
        self.line_off_ps = None
        self.rng = np.random.default_rng(seed)
        self.phases_ps = list(WORD_PHASES_PS)
        self.deser = [logic.Deserializer(fill) for fill in DESER_FILL]
        self.dead_dq = set()
        self.dead_strobe = False
        self.expect_preamble_ui = 2 * logic.CORE_WORD_UI
        self.bursts = []
        self.received = [[] for _ in range(logic.DQ_LANES)]
        self.release_ps = []
        self.released = Event()
        self.clear_ps = []
        self.line_busy = False
        self.rx_clock = 0
        self.rx_word = 0
        self.trace = []
        self.done_ps = []
        self.fail_ps = []
        self.phase_changes = []
        self.access_edge_ps = None

    # set-up

    async def start(self, release=RELEASE_CYCLES):
        """Reset, the bench's processes, and the release delay written unless release is None."""
        dut = self.dut
        await power_up(dut)
        for _ in range(4):
            await FallingEdge(dut.clk_i)
        dut.rst_ni.value = 1
        cocotb.start_soon(self.receiver())
        cocotb.start_soon(self.comparators())
        cocotb.start_soon(self.transmitter())
        cocotb.start_soon(self.latch_clear())
        cocotb.start_soon(self.sequencer_watch())
        if release is not None:
            await self.write(logic.BURST, (release << 8) | TRAINING_WORDS)

    # register interface

    async def transfer(self, address, data=None):
        """One APB transfer; returns the read data and pslverr. access_edge_ps is the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = int(data is not None)
        dut.paddr_i.value = address
        dut.pwdata_i.value = data or 0
        await FallingEdge(dut.clk_i)
        dut.penable_i.value = 1
        self.access_edge_ps = now_ps() + CORE_PERIOD_PS // 2
        await Timer(100, unit="ps")
        value = dut.prdata_o.value
        error = int(dut.pslverr_o.value)
        await FallingEdge(dut.clk_i)
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        return value, bool(error)

    async def access(self, address, data=None):
        value, error = await self.transfer(address, data)
        if error:
            raise BenchError(f"the register access at {address:#x} answered with an error")
        if not value.is_resolvable:
            raise BenchError(f"the register at {address:#x} reads {value}")
        return value.to_unsigned()

    async def write(self, address, data):
        await self.access(address, data)

    async def read(self, address):
        return await self.access(address)

    async def set_codes(self, codes):
        for lane in range(logic.LANES):
            trims = (int(codes.trim_p[lane]) & 0x1F) | ((int(codes.trim_n[lane]) & 0x1F) << 8)
            await self.write(logic.lane_register(lane, logic.LANE_TRIM), trims)
            thresholds = int(codes.threshold_up[lane]) | (int(codes.threshold_dn[lane]) << 8)
            await self.write(logic.lane_register(lane, logic.LANE_THRESHOLD), thresholds)
            if lane < logic.DQ_LANES:
                await self.write(logic.lane_register(lane, logic.LANE_DELAY), int(codes.delay[lane]))

    async def status(self):
        status = await self.read(logic.STATUS)
        return {
            "busy": bool(status & 1), "done": bool(status >> 1 & 1), "fail": bool(status >> 2 & 1),
            "phase": logic.PHASES[status >> 4 & 7] if (status >> 4 & 7) < len(logic.PHASES) else "unknown",
            "phase_fail": status >> 8 & 0xF, "phase_timeout": status >> 12 & 0xF,
            "pending": [name for bit, name in enumerate(logic.COMMANDS) if status >> (16 + bit) & 1],
            "trainings": status >> 24 & 0xFF,
        }

    async def state(self):
        state = {
            **await self.status(),
            "trim_p": [], "trim_n": [], "threshold_up": [], "threshold_dn": [], "delay": [], "flags": [],
            "errors": [], "compared_bits": [], "lane_pass": [],
        }
        for lane in range(logic.LANES):
            trims = await self.read(logic.lane_register(lane, logic.LANE_TRIM))
            thresholds = await self.read(logic.lane_register(lane, logic.LANE_THRESHOLD))
            state["trim_p"].append(logic.signed5(trims))
            state["trim_n"].append(logic.signed5(trims >> 8))
            state["threshold_up"].append(thresholds & 0xF)
            state["threshold_dn"].append(thresholds >> 8 & 0xF)
            state["flags"].append(await self.read(logic.lane_register(lane, logic.LANE_FLAGS)))
            if lane < logic.DQ_LANES:
                state["delay"].append(await self.read(logic.lane_register(lane, logic.LANE_DELAY)))
                result = await self.read(logic.lane_register(lane, logic.LANE_RESULT))
                state["errors"].append(result & 0x1FF)
                state["compared_bits"].append(16 * (result >> 16 & 0x1F))
                state["lane_pass"].append(bool(result >> 28 & 1))
        state["round_trip"] = (await self.read(logic.ROUND_TRIP)) & 0xFF
        return state

    async def wait_idle(self, limit_us, poll_ps=POLL_PS):
        """Read the status until the sequencer is neither busy nor holds a command; returns the time taken.

        The status is read at each rise of done or fail and otherwise every poll_ps.
        """
        dut = self.dut
        start = now_ps()
        while True:
            await First(RisingEdge(dut.done_o), RisingEdge(dut.fail_o), Timer(poll_ps, unit="ps"))
            if not (await self.read(logic.STATUS)) & 0x70001:
                return now_ps() - start
            if now_ps() - start > limit_us * 1e6:
                raise BenchError(f"the sequencer is still busy after {limit_us} us")

    # plant side

    def pin_codes(self):
        dut = self.dut
        trim_p = dut.trim_p_o.value.to_unsigned()
        trim_n = dut.trim_n_o.value.to_unsigned()
        up = dut.threshold_up_o.value.to_unsigned()
        down = dut.threshold_dn_o.value.to_unsigned()
        delay = dut.delay_o.value.to_unsigned()
        return Codes(
            np.array([logic.trim_from_pins(field(trim_p, lane, 5)) for lane in range(logic.LANES)]),
            np.array([logic.trim_from_pins(field(trim_n, lane, 5)) for lane in range(logic.LANES)]),
            np.array([field(up, lane, 4) for lane in range(logic.LANES)]),
            np.array([field(down, lane, 4) for lane in range(logic.LANES)]),
            np.array([field(delay, lane, 6) for lane in range(logic.DQ_LANES)]),
        )

    async def receiver(self):
        """Aligned words out of the logic, sampled in the middle of each core cycle that holds one."""
        dut = self.dut
        while True:
            await dut.rx_valid_o.value_change
            while True:
                await FallingEdge(dut.clk_i)
                valid = dut.rx_valid_o.value.to_unsigned()
                if not valid:
                    break
                data = dut.rx_data_o.value.to_unsigned()
                for lane in range(logic.DQ_LANES):
                    if valid >> lane & 1:
                        self.received[lane].append(field(data, lane, 16))

    async def comparators(self):
        """The comparators as the trim loop reads them, once a core cycle while a threshold is at code 0."""
        dut = self.dut
        pins = (dut.threshold_up_o, dut.threshold_dn_o, dut.trim_p_o, dut.trim_n_o)
        levels = {"pins": tuple(pin.value.to_unsigned() for pin in pins)}
        sides = {}
        written = (0, 0)

        # the pins are read again only when one of them changes
        async def watch():
            while True:
                await First(*(pin.value_change for pin in pins))
                levels["pins"] = tuple(pin.value.to_unsigned() for pin in pins)

        cocotb.start_soon(watch())
        while True:
            up, down, trim_p, trim_n = levels["pins"]

            # Only a comparator whose threshold is at code 0 on an idle line is modelled; any
            # other reads low, which the trim loop never looks at.
            active = (up == 0 or down == 0) and not self.line_busy
            high = [0, 0]
            if active:
                key = levels["pins"]
                if key not in sides:
                    sides[key] = []
                    for name, thresholds, trims in (("p", up, trim_p), ("n", down, trim_n)):
                        lanes = [lane for lane in range(logic.LANES) if field(thresholds, lane, 4) == 0]
                        sides[key].append((name, lanes, [logic.trim_from_pins(field(trims, lane, 5)) for lane in lanes]))
                for side, (name, lanes, trims) in enumerate(sides[key]):
                    reads = self.plant.comparators_high(lanes, name, trims, self.rng)
                    high[side] = sum(1 << lane for lane, read in zip(lanes, reads) if read)
            if tuple(high) != written:
                dut.cmp_p_i.value, dut.cmp_n_i.value = high
                written = tuple(high)

            if not active:
                await First(pins[0].value_change, pins[1].value_change, Timer(32 * CORE_PERIOD_PS, unit="ps"))
            await FallingEdge(dut.clk_i)

    async def tracer(self):
        """Codes on the pins whenever one changes."""
        dut = self.dut
        pins = (dut.threshold_up_o, dut.threshold_dn_o, dut.delay_o, dut.trim_p_o, dut.trim_n_o)
        while True:
            self.trace.append({"time_ps": now_ps(), **self.pin_codes().to_dict()})
            await First(*(pin.value_change for pin in pins))
            await FallingEdge(dut.clk_i)

    async def sequencer_watch(self):
        """Times of every rise of done and fail and of every change of the sequencer's phase register."""
        dut = self.dut
        phase = dut.u_sequencer.phase_q
        done, fail = int(dut.done_o.value), int(dut.fail_o.value)
        while True:
            await First(dut.done_o.value_change, dut.fail_o.value_change, phase.value_change)
            time = now_ps()
            if int(dut.done_o.value) and not done:
                self.done_ps.append(time)
            if int(dut.fail_o.value) and not fail:
                self.fail_ps.append(time)
            done, fail = int(dut.done_o.value), int(dut.fail_o.value)
            name = logic.PHASES[phase.value.to_unsigned()]
            if not self.phase_changes or self.phase_changes[-1][1] != name:
                self.phase_changes.append((time, name))

    async def latch_clear(self):
        dut = self.dut
        while True:
            await dut.rx_clear_o.value_change
            if int(dut.rx_clear_o.value):
                self.clear_ps.append(now_ps())
            else:
                self.release_ps.append(now_ps())

                # a fresh event for the next release, so that no waiter sees an old one
                self.released.set()
                self.released = Event()

    def announced_burst(self):
        """Bits of the burst that the framer has started: its preamble, its length and each DQ's PRBS7."""
        dut = self.dut
        preamble_ui = dut.u_framer.preamble_q.value.to_unsigned() * logic.CORE_WORD_UI
        data_ui = dut.u_framer.words_q.value.to_unsigned() * logic.CORE_WORD_UI
        seeds = [dut.g_lane[lane].u_bit.seed_i.value.to_unsigned() for lane in range(logic.DQ_LANES)]
        dq, dqs, _ = prbs_burst(data_ui, preamble_ui, logic.POSTAMBLE_UI, seeds)
        return dq, dqs

    async def transmitter(self):
        """Words into the serializers, from the line's enable to its release.

        The plant takes a whole burst, and on a short line the first slots reach the receivers
        before the burst has left the transmitter. The line therefore carries the burst that the
        framer announces at its first word, and the words sent must equal it.
        """
        dut = self.dut
        enable, tx_words, tx_clock = dut.tx_oe_o, dut.tx_word_o, dut.clk_tx_i
        while True:
            await RisingEdge(enable)
            burst = {"start_ps": now_ps(), "problems": []}
            self.bursts.append(burst)
            self.line_busy = True
            words = []

            # the enable changes on a rising clock edge, so the line is busy until the falling edge after it
            while True:
                await FallingEdge(tx_clock)
                if not int(enable.value):
                    break
                if not words:
                    dq, dqs = self.announced_burst()
                    cocotb.start_soon(self.deliver(burst, dq, dqs, now_ps() - TX_PERIOD_PS // 2, self.line_off_ps))
                words.append(tx_words.value.to_unsigned())
            self.line_busy = False
            burst["line_off_ps"] = self.line_off_ps = now_ps() - TX_PERIOD_PS // 2 + self.line_ps
            self.sent(burst, words)

            await Timer(4 * CORE_PERIOD_PS, unit="ps")
            clears = [time for time in self.clear_ps if time > burst["start_ps"]]
            if not clears:
                burst["problems"].append("the latches were not cleared after the burst")
            elif "postamble_end_ps" in burst and not burst["postamble_end_ps"] <= clears[0] < burst["line_off_ps"]:
                burst["problems"].append(
                    f"the latches were cleared at {clears[0]} ps, outside {burst['postamble_end_ps']} to "
                    f"{burst['line_off_ps']} ps (postamble arrived, line released at the receiver)")

    def sent(self, burst, words):
        """The burst's layout from the words sent, which must equal the burst that the line carried."""
        dq = np.array([logic.serial_bits([field(word, lane, 8) for word in words]) for lane in range(logic.DQ_LANES)])
        dqs = logic.serial_bits([field(word, logic.DQ_LANES, 8) for word in words])
        data, problems = logic.split_burst(dq, dqs, self.expect_preamble_ui)
        burst["problems"] += problems
        burst["data"] = data
        if "announced" not in burst:
            burst["problems"].append("the burst was never announced to the line")
            return
        announced_dq, announced_dqs = burst["announced"]
        length = max(dqs.size, announced_dqs.size)
        line = np.zeros((logic.LANES, length), dtype=np.uint8)
        line[:logic.DQ_LANES, :announced_dqs.size] = announced_dq
        line[logic.DQ_LANES, :announced_dqs.size] = announced_dqs
        words_sent = np.zeros_like(line)
        words_sent[:logic.DQ_LANES, :dqs.size] = dq
        words_sent[logic.DQ_LANES, :dqs.size] = dqs
        differ = np.flatnonzero((line != words_sent).any(axis=0))
        if differ.size:
            burst["problems"].append(f"the words sent differ from the burst on the line from UI {differ[0]}")

    async def deliver(self, burst, dq, dqs, launch_ps, previous_off_ps):
        """The announced burst through the line and the plant into each bit's word clock.

        The latches may be released anywhere after the last burst's line release has passed the
        receivers and before the first strobe slot arrives, since the preamble's low state
        leaves a cleared latch as it is.
        """
        burst["announced"] = (dq, dqs)
        data, _ = logic.split_burst(dq, dqs, self.expect_preamble_ui)

        def arrival_ps(slot):
            return launch_ps + slot * UI_PS + self.line_ps

        first = int(np.flatnonzero(dqs)[0])
        last = int(np.flatnonzero(dqs)[-1]) + 1
        burst["postamble_end_ps"] = arrival_ps(last - 1) + UI_PS
        deadline = arrival_ps(first)

        # a late release loses the slots before it, and one after the postamble loses the burst
        releases = [time for time in self.release_ps if time > burst["start_ps"]]
        while not releases and now_ps() < burst["postamble_end_ps"]:
            await First(self.released.wait(), Timer(burst["postamble_end_ps"] - now_ps(), unit="ps"))
            releases = [time for time in self.release_ps if time > burst["start_ps"]]
        release = releases[0] if releases else burst["postamble_end_ps"]
        burst["release_ps"], burst["strobe_arrival_ps"] = release, deadline
        burst["codes"] = self.pin_codes()
        if release >= deadline:
            burst["problems"].append(f"the latches were released at {release} ps, not before the first strobe "
                                     f"slot arrived at {deadline} ps")
        if previous_off_ps is not None and release < previous_off_ps:
            burst["problems"].append(f"the latches were released at {release} ps, before the last burst's line "
                                     f"release reached the receivers at {previous_off_ps} ps")
        if release >= burst["postamble_end_ps"]:
            return
        slot0 = next(slot for slot in range(dq.shape[1]) if arrival_ps(slot) >= release)

        # a strobe latch released inside the toggling sets on the first rising slot after it
        clock_slot = first if slot0 <= first else slot0 + (slot0 - first) % 2

        # the line past the captured words is idle and low
        stop = last + TAIL_UI
        dq_line = np.zeros((logic.DQ_LANES, stop - slot0), dtype=np.uint8)
        dqs_line = np.zeros(stop - slot0, dtype=np.uint8)
        width = min(stop, dq.shape[1]) - slot0
        dq_line[:, :width] = dq[:, slot0:slot0 + width]
        dqs_line[:width] = dqs[slot0:slot0 + width]
        for lane in self.dead_dq:
            dq_line[lane] = 0
        if self.dead_strobe:
            dqs_line[:] = 0
        samples = self.plant.receive(dq_line, dqs_line, burst["codes"], self.rng)

        # reference result of every bit, from the samples and the data sent
        burst["reference_pass"] = []
        length = data.shape[1]
        for lane in range(logic.DQ_LANES):
            found = length > 0 and any(
                8 - shift >= 0 and samples[lane].size >= 8 - shift + length
                and np.array_equal(samples[lane][8 - shift:8 - shift + length], data[lane])
                for shift in range(-8, 8))
            burst["reference_pass"].append(bool(found))

        # each bit's words on its own word clock
        rises = []
        for lane in range(logic.DQ_LANES):
            code = int(burst["codes"].delay[lane])
            clock_ps = 1e12 * (self.plant.model.strobe_path_delay(1, code) + self.plant.wire_delay_s[lane])
            for word, index in self.deser[lane].feed(samples[lane]):
                edge_ps = int(round(arrival_ps(clock_slot) + index * UI_PS + clock_ps + DESER_LATENCY_PS
                                    + self.phases_ps[lane]))
                rises.append((edge_ps, lane, word))
        if rises and min(rises)[0] - HALF_WORD_PS <= now_ps():
            burst["problems"].append("the bench could not deliver the words in time")
            return
        burst["words_sent"] = len(rises)
        await self.drive(logic.word_clock_changes(rises, HALF_WORD_PS))

    async def drive(self, changes):
        dut = self.dut
        word_pins, clock_pins = dut.rx_word_i, dut.rx_clk_i
        last = now_ps()
        for time, group in changes:
            await Timer(time - last, unit="ps")
            last = time
            word, clock = self.rx_word, self.rx_clock
            for lane, kind, value in group:
                if kind == "data":
                    self.rx_word = (self.rx_word & ~(0xFF << 8 * lane)) | (value << 8 * lane)
                elif value:
                    self.rx_clock |= 1 << lane
                else:
                    self.rx_clock &= ~(1 << lane)
            if self.rx_word != word:
                word_pins.value = self.rx_word
            if self.rx_clock != clock:
                clock_pins.value = self.rx_clock

    def problems(self):
        return [f"burst at {burst['start_ps']} ps: {problem}" for burst in self.bursts for problem in burst["problems"]]


# checks


def model_windows(plant):
    if not hasattr(plant, "_windows"):
        plant._windows = plant.windows()
    return plant._windows


def window_misses(state, plant):
    """Every trained code that lies outside its own bit's passing window."""
    misses = []
    model = plant.model
    for lane in range(logic.LANES):
        for index, (name, sign) in enumerate((("trim_p", 1), ("trim_n", -1))):
            expected = model.null_trim(sign, plant.offsets_v[lane, index])
            if abs(state[name][lane] - expected) > 1:
                misses.append(f"lane {lane} {name} {state[name][lane]}, the 50% point is at {expected}")
    windows = model_windows(plant)
    trained = Codes(*(np.array(state[name]) for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay")))
    for lane in range(logic.DQ_LANES):
        own = windows[lane]["windows"]
        for name, key in (("threshold_up", "dq_threshold_up"), ("threshold_dn", "dq_threshold_dn")):
            window = own[key]
            if not window.low <= state[name][lane] <= window.high:
                misses.append(f"DQ{lane} {name} {state[name][lane]} outside {window.low}..{window.high}")

        # The model reports one delay run; a sweep longer than a UI can hold a second run of
        # about the same length, which passes when both strobe edges keep setup and hold.
        window = own["delay"]
        if not window.low <= state["delay"][lane] <= window.high:
            sides = plant.lane_model(lane).margins(trained, lane)
            if min(min(sides.setup_side_s[sign], sides.hold_side_s[sign]) for sign in (1, -1)) < 0:
                misses.append(f"DQ{lane} delay {state['delay'][lane]} outside {window.low}..{window.high} "
                              f"and outside every passing run of the model")
            else:
                cocotb.log.info(f"DQ{lane} delay {state['delay'][lane]} lies in another passing run than the "
                                f"model's {window.low}..{window.high}")
        for name, key in (("threshold_up", "dqs_threshold_up"), ("threshold_dn", "dqs_threshold_dn")):
            window = own[key]
            if not window.low <= state[name][logic.STROBE_LANE] <= window.high:
                misses.append(f"DQS {name} {state[name][logic.STROBE_LANE]} outside DQ{lane}'s {window.low}..{window.high}")
    return misses


def centre_codes(plant):
    """Codes from each bit's own model windows, the strobe's from the middle of the bits' windows."""
    windows = model_windows(plant)
    codes = Codes.uniform()
    model = plant.model
    for lane in range(logic.LANES):
        codes.trim_p[lane] = model.null_trim(1, plant.offsets_v[lane, 0])
        codes.trim_n[lane] = model.null_trim(-1, plant.offsets_v[lane, 1])
    for lane in range(logic.DQ_LANES):
        own = windows[lane]["codes"]
        codes.threshold_up[lane] = own.threshold_up[lane]
        codes.threshold_dn[lane] = own.threshold_dn[lane]
        codes.delay[lane] = own.delay[lane]
    for name, key in (("threshold_up", "dqs_threshold_up"), ("threshold_dn", "dqs_threshold_dn")):
        low = max(entry["windows"][key].low for entry in windows)
        high = min(entry["windows"][key].high for entry in windows)
        getattr(codes, name)[logic.STROBE_LANE] = (low + high) // 2
    return codes


def reference_runs(bursts, lane, first, last):
    """Passing delay codes of one bit from the bench's own comparison over a deskew sweep."""
    sweep = [burst for burst in bursts[first:last] if "reference_pass" in burst]
    passed = [False] * 64
    seen = set()
    for burst in sweep:
        code = int(burst["codes"].delay[lane])
        passed[code] = burst["reference_pass"][lane]
        seen.add(code)
    if seen != set(range(64)):
        raise BenchError(f"the sweep covered {len(seen)} delay codes, not 64")
    return passed


def burst_word_misses(byte, burst, first_word):
    """Received words of every bit against the data sent, first and last word included."""
    misses = []
    data = burst["data"]
    sent_words = [logic.core_words(data[lane]) for lane in range(logic.DQ_LANES)]
    for lane in range(logic.DQ_LANES):
        got = byte.received[lane][first_word[lane]:]
        if got != sent_words[lane]:
            misses.append(f"DQ{lane} received {len(got)} words, sent {len(sent_words[lane])}; "
                          f"first {got[:1]} against {sent_words[lane][:1]}, last {got[-1:]} against {sent_words[lane][-1:]}")
    return misses


def check(misses, label):
    if misses:
        for miss in misses:
            cocotb.log.error(f"{label}: {miss}")
        raise BenchError(f"{label}: {len(misses)} misses, the first: {misses[0]}")


def cpu_note(label, start_s):
    usage = resource.getrusage(resource.RUSAGE_SELF)
    cocotb.log.info(f"{label}: {usage.ru_utime + usage.ru_stime - start_s:.1f} CPU s")


def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


async def run_training(byte):
    byte.expect_preamble_ui = 2 * logic.CORE_WORD_UI
    start = now_ps()
    await byte.write(logic.CTRL, 1)
    elapsed_ps = await byte.wait_idle(limit_us=400, poll_ps=PHASE_POLL_PS)
    state = await byte.state()
    state["elapsed_ps"] = elapsed_ps
    state["started_ps"] = start
    return state


def training_misses(byte, state, trainings=1):
    misses = []
    if state["trainings"] != trainings:
        misses.append(f"STATUS counts {state['trainings']} completed trainings, not {trainings}")
    last = len(byte.bursts)
    for lane in range(logic.DQ_LANES):
        window = passing_window(reference_runs(byte.bursts, lane, last - 64, last), prefer_closed=True)
        if window is None or state["delay"][lane] != window.centre:
            misses.append(f"DQ{lane} delay {state['delay'][lane]}, the bench's own runs of the last sweep give "
                          f"{None if window is None else window.centre}")
    if not state["done"] or state["fail"] or state["phase_fail"] or state["phase_timeout"]:
        misses.append(f"training ended {state['phase']} with done {state['done']}, fail {state['fail']}, "
                      f"phase failures {state['phase_fail']:#x}, time-outs {state['phase_timeout']:#x}")
    misses += window_misses(state, byte.plant)
    misses += byte.problems()
    fifo = [lane for lane in range(logic.DQ_LANES) if state["flags"][lane] >> 8 & 3]
    if fifo:
        misses.append(f"FIFO flags set on DQ{fifo}")
    return misses


def codes_table(state):
    return {name: state[name] for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay")}


# cases


@cocotb.test()
async def reset_outputs(dut):
    """Every top-level output is known during and after reset."""
    outputs = sorted(handle._name for handle in dut if handle._name.endswith("_o"))
    await power_up(dut)

    unknown = {}
    checked = 0

    def count():
        nonlocal checked
        for name in outputs:
            text = str(getattr(dut, name).value).lower()
            checked += len(text)
            bad = sum(character in "xzuwl-" for character in text)
            if bad:
                unknown[name] = max(unknown.get(name, 0), bad)

    await Timer(3 * CORE_PERIOD_PS, unit="ps")
    count()
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    for _ in range(20):
        await FallingEdge(dut.clk_i)
        count()
    total = sum(unknown.values())
    WORKDIR.mkdir(parents=True, exist_ok=True)
    (WORKDIR / "reset.json").write_text(json.dumps({"unknown_outputs": total, "checked_bits": checked,
                                                    "outputs": outputs, "unknown": unknown}))
    cocotb.log.info(f"reset: {len(outputs)} outputs, {checked} bit samples, {total} unknown")
    if total:
        raise BenchError(f"unknown outputs after reset: {unknown}")


async def train_corner(dut, corner, seed, trace=False):
    start_s = cpu_s()
    byte = Byte(dut, load_plant(corner), seed)
    await byte.start()
    if trace:
        cocotb.start_soon(byte.tracer())
    state = await run_training(byte)
    changes = [change for change in byte.phase_changes if change[0] >= state["started_ps"]]
    phase_cycles = {name: (following[0] - time) // CORE_PERIOD_PS
                    for (time, name), following in zip(changes, changes[1:])}
    cocotb.log.info(f"{corner}: trained in {state['elapsed_ps'] / 1e6:.1f} us over {len(byte.bursts)} bursts, "
                    f"codes {codes_table(state)}, round trip {state['round_trip']} cycles")
    cocotb.log.info(f"{corner}: cycles taken by each phase {phase_cycles}")
    windows = model_windows(byte.plant)
    for lane in range(logic.DQ_LANES):
        own = windows[lane]["windows"]
        cocotb.log.info(f"{corner} DQ{lane} windows: " + ", ".join(f"{key} {window.low}..{window.high}"
                                                                    for key, window in own.items()))
    WORKDIR.mkdir(parents=True, exist_ok=True)
    record = {"corner": corner, "state": state, "codes": codes_table(state), "phase_cycles": phase_cycles,
              "windows": [{key: [window.low, window.high] for key, window in entry["windows"].items()}
                          for entry in windows]}
    (WORKDIR / f"train_{corner}.json").write_text(json.dumps(record, indent=1))
    if trace:
        byte.trace.append({"time_ps": now_ps(), **byte.pin_codes().to_dict()})
        (WORKDIR / f"trace_{corner}.json").write_text(json.dumps(
            {"corner": corner, "case": f"train_{corner}", "samples": byte.trace}))
    cpu_note(f"train_{corner}", start_s)
    check(training_misses(byte, state), f"training at {corner}")


@cocotb.test()
async def train_tt(dut):
    """Training converges at the typical plant to codes inside each bit's own windows."""
    await train_corner(dut, "tt", seed=11)


@cocotb.test()
async def train_ss(dut):
    """Training converges at the slow plant; the trace of codes is recorded."""
    await train_corner(dut, "ss", seed=12, trace=True)


@cocotb.test()
async def train_ff(dut):
    """Training converges at the fast plant."""
    await train_corner(dut, "ff", seed=13)


@cocotb.test()
async def deskew_two_runs(dut):
    """A deskew sweep with two passing runs, one cut at code 63, keeps the closed run (R6)."""
    start_s = cpu_s()

    # Every strobe wire 60 ps longer puts a closed run between a run cut at code 0 and one cut at
    # code 63 on every bit of the ff plant, whose own windows hold no run cut at code 63 beside a
    # closed one since the junction capacitance lengthened the delay line.
    plant = load_plant("ff")
    longer = copy.copy(plant)
    longer.wire_delay_s = plant.wire_delay_s + 60e-12
    byte = Byte(dut, longer, seed=21)
    await byte.start()
    await byte.set_codes(centre_codes(plant))
    first = len(byte.bursts)
    await byte.write(logic.CTRL, 2)
    await byte.wait_idle(limit_us=200, poll_ps=PHASE_POLL_PS)
    state = await byte.state()
    misses = byte.problems()
    if not state["done"]:
        misses.append(f"the deskew ended {state['phase']} with fail {state['fail']}")
    cut = []
    for lane in range(logic.DQ_LANES):
        passed = reference_runs(byte.bursts, lane, first, len(byte.bursts))
        window = passing_window(passed, prefer_closed=True)
        runs = "".join("#" if ok else "." for ok in passed)
        cocotb.log.info(f"DQ{lane} {runs} logic {state['delay'][lane]}")
        starts = [code for code in range(64) if passed[code] and (code == 0 or not passed[code - 1])]
        if len(starts) >= 2 and passed[63] and window is not None and not window.open_ended:
            cut.append(lane)
        if window is None or state["delay"][lane] != window.centre:
            misses.append(f"DQ{lane} delay {state['delay'][lane]}, the longest closed run gives "
                          f"{None if window is None else window.centre}")
    if not cut:
        misses.append("no bit had two passing runs with one cut at code 63")
    cocotb.log.info(f"bits with a run cut at code 63: {cut}")
    cpu_note("deskew_two_runs", start_s)
    check(misses, "deskew with two runs")


async def test_bursts(byte, words, release=RELEASE_CYCLES):
    """One test burst of each length; returns the misses of its words and flags."""
    misses = []
    byte.expect_preamble_ui = logic.CORE_WORD_UI
    for count in words:
        await byte.write(logic.BURST, (release << 8) | count)
        first_word = [len(received) for received in byte.received]
        before = len(byte.bursts)
        await byte.write(logic.CTRL, 4)
        await byte.wait_idle(limit_us=20)
        if len(byte.bursts) != before + 1 or "data" not in byte.bursts[-1]:
            misses.append(f"a burst of {count} words was not sent")
            continue
        burst = byte.bursts[-1]
        if burst["data"].shape[1] != 16 * count:
            misses.append(f"a burst of {count} words carried {burst['data'].shape[1]} data bits")
            continue
        misses += [f"{count} words: {miss}" for miss in burst_word_misses(byte, burst, first_word)]
        for lane in range(logic.DQ_LANES):
            flags = await byte.read(logic.lane_register(lane, logic.LANE_FLAGS))
            result = await byte.read(logic.lane_register(lane, logic.LANE_RESULT))
            if flags >> 8 & 3:
                misses.append(f"{count} words: FIFO flags {flags >> 8 & 3} on DQ{lane}")
            if not result >> 28 & 1:
                misses.append(f"{count} words: DQ{lane} did not pass ({result & 0x1FF} errors, "
                              f"{16 * (result >> 16 & 0x1F)} bits)")
    misses += byte.problems()
    return misses


async def trained_byte(dut, corner, seed):
    byte = Byte(dut, load_plant(corner), seed)
    await byte.start()
    await byte.set_codes(centre_codes(byte.plant))
    return byte


@cocotb.test()
async def fifo_phase_sweep(dut):
    """Every bit's word clock swept over a core cycle in 16 steps, a burst at each (R8)."""
    start_s = cpu_s()
    byte = await trained_byte(dut, "tt", seed=31)
    misses = []
    for step in range(16):
        byte.phases_ps = [(phase + step * UI_PS) % CORE_PERIOD_PS for phase in WORD_PHASES_PS]
        misses += [f"step {step}: {miss}" for miss in await test_bursts(byte, [TRAINING_WORDS])]
    cpu_note("fifo_phase_sweep", start_s)
    check(misses, "FIFO phase sweep")


async def burst_case(dut, label, seed, lengths):
    start_s = cpu_s()
    byte = await trained_byte(dut, "tt", seed)
    misses = await test_bursts(byte, lengths)
    cpu_note(label, start_s)
    check(misses, label)


@cocotb.test()
async def burst_first_last(dut):
    """First and last word of bursts of 16, 5 and 2 words, burst layout and latch timing (S1, S2, R9)."""
    await burst_case(dut, "burst_first_last", 41, [16, 5, 2])


@cocotb.test()
async def burst_one_word(dut):
    """A burst of one core word is delivered with no FIFO flag (S4)."""
    await burst_case(dut, "burst_one_word", 51, [1, 1])


async def datasheet_sequence(dut, label, line_ps, seed):
    """The datasheet's programming sequence from reset on a line of line_ps, then a test burst of 16 words."""
    start_s = cpu_s()
    byte = Byte(dut, load_plant("tt"), seed, line_ps=line_ps)
    await byte.start(release=None)
    misses = []

    # the plant has no driver, so the reset codes are written as a calibration would
    await byte.write(logic.DRIVER, 16 | 16 << 8 | 2 << 16)

    # round trip from a test burst, then the release delay
    byte.expect_preamble_ui = logic.CORE_WORD_UI
    await byte.write(logic.CTRL, 4)
    await byte.wait_idle(limit_us=20)
    measured = await byte.read(logic.ROUND_TRIP)
    round_trip = measured & 0xFF
    if measured >> 8 & 1 or not round_trip:
        misses.append(f"the first test burst gave ROUND_TRIP {measured:#x}")
    release = max(0, round_trip - 1 - RECEIVE_PATH_CYCLES)
    await byte.write(logic.BURST, release << 8 | TRAINING_WORDS)

    state = await run_training(byte)
    misses += training_misses(byte, state)
    misses += await test_bursts(byte, [TRAINING_WORDS], release)
    misses = list(dict.fromkeys(misses))

    cocotb.log.info(f"{label}: line {line_ps} ps, ROUND_TRIP {round_trip}, R {release}, training ended "
                    f"{state['phase']} after {len(byte.bursts) - 2} bursts, codes {codes_table(state)}")
    WORKDIR.mkdir(parents=True, exist_ok=True)
    record = {"line_ps": line_ps, "round_trip": round_trip, "release": release,
              "training_round_trip": state["round_trip"], "phase": state["phase"], "codes": codes_table(state),
              "release_before_strobe_ps": [burst["strobe_arrival_ps"] - burst["release_ps"]
                                           for burst in (byte.bursts[0], byte.bursts[-1]) if "release_ps" in burst],
              "misses": misses}
    (WORKDIR / f"{label.replace(' ', '_')}.json").write_text(json.dumps(record, indent=1, default=str))
    cpu_note(label, start_s)
    check(misses, label)


@cocotb.test()
async def sequence_package4(dut):
    """The datasheet's sequence from reset on package 4's line trains the byte, and a test burst passes."""
    await datasheet_sequence(dut, "sequence_package4", PACKAGE4_LINE_PS, seed=141)


@cocotb.test()
async def sequence_package1(dut):
    """The datasheet's sequence from reset on package 1's line trains the byte, and a test burst passes."""
    await datasheet_sequence(dut, "sequence_package1", PACKAGE1_LINE_PS, seed=142)


@cocotb.test()
async def sequence_4ns(dut):
    """The datasheet's sequence from reset on a 4 ns line trains the byte, and a test burst passes."""
    await datasheet_sequence(dut, "sequence_4ns", 4000, seed=143)


@cocotb.test()
async def sequence_long_line(dut):
    """The datasheet's sequence from reset on the bench's 45 ns line trains the byte, and a test burst passes."""
    await datasheet_sequence(dut, "sequence_long_line", LINE_DELAY_PS, seed=144)


async def dead_line(dut, seed, dq=(), strobe=False):
    byte = Byte(dut, load_plant("tt"), seed)
    byte.dead_dq = set(dq)
    byte.dead_strobe = strobe
    await byte.start()
    state = await run_training(byte)
    misses = []
    if state["done"] or not state["fail"]:
        misses.append(f"training ended {state['phase']} with done {state['done']} and fail {state['fail']}")
    if not state["phase_fail"] & 2 or state["phase_timeout"]:
        misses.append(f"coarse deskew failure flag not set alone (failures {state['phase_fail']:#x}, "
                      f"time-outs {state['phase_timeout']:#x})")
    if state["trainings"]:
        misses.append(f"STATUS counts {state['trainings']} completed trainings after a failed one")
    dead = set(range(logic.DQ_LANES)) if strobe else set(dq)
    failed = {lane for lane in range(logic.DQ_LANES) if state["flags"][lane] >> 6 & 1}
    if failed != dead:
        misses.append(f"delay failure flags on DQ{sorted(failed)}, dead lines DQ{sorted(dead)}")
    return misses


@cocotb.test()
async def dead_dq(dut):
    """A dead DQ line fails training at the coarse deskew (S3)."""
    start_s = cpu_s()
    misses = await dead_line(dut, seed=61, dq=[3])
    cpu_note("dead_dq", start_s)
    check(misses, "dead DQ3")


@cocotb.test()
async def dead_strobe(dut):
    """A missing strobe fails training at the coarse deskew (S3)."""
    start_s = cpu_s()
    misses = await dead_line(dut, seed=62, strobe=True)
    cpu_note("dead_strobe", start_s)
    check(misses, "dead strobe")


@cocotb.test()
async def trim_out_of_range(dut):
    """An offset beyond the trim range ends in the trim failure flag within the trim time-out."""
    start_s = cpu_s()
    plant = load_plant("tt")
    plant.offsets_v = plant.offsets_v.copy()
    reach_v = 15 * plant.model.trim_step_v
    plant.offsets_v[2, 0] = 1.5 * reach_v
    byte = Byte(dut, plant, seed=71)
    await byte.start()
    state = await run_training(byte)
    misses = []
    if not state["fail"] or state["phase"] != "trim" or state["phase_fail"] != 1 or state["phase_timeout"]:
        misses.append(f"training ended {state['phase']} with fail {state['fail']}, failures "
                      f"{state['phase_fail']:#x}, time-outs {state['phase_timeout']:#x}")
    if state["trainings"]:
        misses.append(f"STATUS counts {state['trainings']} completed trainings after a failed one")
    failed = [lane for lane in range(logic.LANES) if state["flags"][lane] & 3]
    if failed != [2] or state["flags"][2] & 3 != 1:
        misses.append(f"trim failure flags on lanes {failed}, expected comparator p of DQ2 alone")
    if state["elapsed_ps"] >= TRIM_TIMEOUT_CYCLES * CORE_PERIOD_PS:
        misses.append(f"the failure took {state['elapsed_ps'] / 1e6:.1f} us, past the trim time-out")
    cocotb.log.info(f"offset {plant.offsets_v[2, 0] * 1e3:.1f} mV against a trim reach of {reach_v * 1e3:.1f} mV: "
                    f"failed after {state['elapsed_ps'] / 1e6:.1f} us")
    cpu_note("trim_out_of_range", start_s)
    check(misses, "trim out of range")


async def sweep_start(byte, limit_ps):
    """Time at which every delay pin goes to code 0, the first code of a delay sweep; None if not within limit_ps."""
    dut = byte.dut
    deadline = now_ps() + limit_ps
    while now_ps() < deadline:
        await First(dut.delay_o.value_change, Timer(deadline - now_ps(), unit="ps"))
        if dut.delay_o.value.is_resolvable and dut.delay_o.value.to_unsigned() == 0:
            return now_ps()
    return None


async def interval_deskew(byte, plant, stop=True):
    """The plant changes under the trained byte and INTERVAL = 1 starts the next deskew; returns its codes.

    With stop, INTERVAL is written 0 while the deskew runs, so that no second deskew holds off
    the test bursts.
    """
    byte.plant = plant
    first = len(byte.bursts)
    await byte.write(logic.INTERVAL, 1)
    written_ps = byte.access_edge_ps
    started_ps = await sweep_start(byte, 2 * INTERVAL_PS)
    if started_ps is None:
        raise BenchError("no deskew started within two intervals of INTERVAL = 1")
    if stop:
        await byte.write(logic.INTERVAL, 0)
    await byte.wait_idle(limit_us=200, poll_ps=PHASE_POLL_PS)
    state = await byte.state()
    state["waited_ps"] = started_ps - written_ps
    state["bursts"] = (first, len(byte.bursts))
    return state


def drift_misses(label, followed, trained):
    """Delay codes that a deskew left more than one code from a full training's at the same plant."""
    misses = []
    if not followed["done"] or followed["fail"]:
        misses.append(f"{label}: the deskew ended {followed['phase']} with fail {followed['fail']}")
    if not trained["done"] or trained["fail"]:
        misses.append(f"{label}: the full training ended {trained['phase']} with fail {trained['fail']}")
    for lane in range(logic.DQ_LANES):
        if abs(followed["delay"][lane] - trained["delay"][lane]) > 1:
            misses.append(f"{label}: DQ{lane} delay {followed['delay'][lane]} after the deskew, "
                          f"{trained['delay'][lane]} from a full training")
    return misses


@cocotb.test()
async def deskew_repeat(dut):
    """Deskew on request, then by the interval after the strobe wire drifts, and again an interval after Done (S5)."""
    start_s = cpu_s()
    byte = await trained_byte(dut, "tt", seed=81)
    misses = []
    first = len(byte.bursts)
    await byte.write(logic.CTRL, 2)
    await byte.wait_idle(limit_us=200, poll_ps=PHASE_POLL_PS)
    before = await byte.state()
    if not before["done"]:
        misses.append(f"the requested deskew ended {before['phase']}")

    # drift: every strobe wire 40 ps longer, then a repeat by the interval alone
    drifted = copy.copy(byte.plant)
    drifted.wire_delay_s = drifted.wire_delay_s + 40e-12
    after = await interval_deskew(byte, drifted, stop=False)
    second, third = after["bursts"]
    misses += interval_start_misses("INTERVAL = 1", after["waited_ps"], 1, FROM_WRITE_CYCLES)

    # INTERVAL still 1: the next deskew follows the entry into Done by one interval
    again_ps = await sweep_start(byte, 2 * INTERVAL_PS)
    if again_ps is None:
        misses.append("no second deskew within two intervals of Done")
    else:
        misses += interval_start_misses("reload on Done", again_ps - byte.done_ps[-1], 1, FROM_DONE_CYCLES)
    if third - second < 64:
        misses.append(f"the interval started {third - second} bursts, not a sweep of 64")
    for lane in range(logic.DQ_LANES):
        for label, state, low, high in (("request", before, first, second), ("interval", after, second, second + 64)):
            passed = reference_runs(byte.bursts, lane, low, high)
            window = passing_window(passed, prefer_closed=True)
            if window is None or state["delay"][lane] != window.centre:
                misses.append(f"{label}: DQ{lane} delay {state['delay'][lane]}, the bench's own runs give "
                              f"{None if window is None else window.centre}")
    moved = [after["delay"][lane] - before["delay"][lane] for lane in range(logic.DQ_LANES)]
    cocotb.log.info(f"delay codes on request {before['delay']}, after the drift {after['delay']} (moved {moved})")
    if not after["done"]:
        misses.append(f"the repeated deskew ended {after['phase']}")
    misses += byte.problems()
    cpu_note("deskew_repeat", start_s)
    check(misses, "repeated deskew")


@cocotb.test()
async def deskew_drift(dut):
    """Trained at 0.735 V, 0 C, then 0.665 V, 105 C and back: each deskew started by the interval follows (S5)."""
    start_s = cpu_s()
    steps_s = {}

    def step(name):
        steps_s[name] = round(cpu_s() - start_s - sum(steps_s.values()), 1)

    plants = {name: load_plant(f"drift_{name}") for name in ("cold", "hot")}
    byte = Byte(dut, plants["cold"], seed=101)
    await byte.start()
    trained = {"cold": await run_training(byte)}
    step("training at 0 C")
    followed = {"hot": await interval_deskew(byte, plants["hot"])}
    misses = [f"after the deskew at 105 C: {miss}" for miss in await test_bursts(byte, [TRAINING_WORDS])]
    step("deskew and burst at 105 C")
    trained["hot"] = await run_training(byte)
    step("training at 105 C")
    followed["cold"] = await interval_deskew(byte, plants["cold"])
    misses += [f"after the deskew at 0 C: {miss}" for miss in await test_bursts(byte, [TRAINING_WORDS])]
    step("deskew and burst at 0 C")
    if [trained[name]["trainings"] for name in ("cold", "hot")] != [1, 2]:
        misses.append(f"STATUS counts {trained['cold']['trainings']} and {trained['hot']['trainings']} completed "
                      f"trainings after the first and second, not 1 and 2")
    misses += drift_misses("0 C to 105 C", followed["hot"], trained["hot"])
    misses += drift_misses("105 C to 0 C", followed["cold"], trained["cold"])
    for name, carried in (("hot", "cold"), ("cold", "hot")):
        cocotb.log.info(f"delay codes trained at {carried} {trained[carried]['delay']}, after the deskew at {name} "
                        f"{followed[name]['delay']} (started after {followed[name]['waited_ps'] / 1e6:.2f} us), "
                        f"full training at {name} {trained[name]['delay']}")
    WORKDIR.mkdir(parents=True, exist_ok=True)
    record = {"trained": {name: codes_table(state) for name, state in trained.items()},
              "followed": {name: codes_table(state) for name, state in followed.items()},
              "waited_ps": {name: state["waited_ps"] for name, state in followed.items()},
              "misses": misses, "cpu_s": steps_s}
    cocotb.log.info(f"deskew_drift CPU seconds: {steps_s}")
    (WORKDIR / "deskew_drift.json").write_text(json.dumps(record, indent=1))
    cpu_note("deskew_drift", start_s)
    check(misses, "deskew after drift")


# intervals, commands while busy and time-outs


def interval_start_misses(label, delay_ps, intervals, extra_cycles):
    """A deskew due after whole intervals, against the cycles counted from its load."""
    expected = intervals * INTERVAL_CYCLES + extra_cycles
    measured = delay_ps / CORE_PERIOD_PS
    cocotb.log.info(f"{label}: deskew started {measured:g} cycles after the load, {expected} expected")
    if measured != expected:
        return [f"{label}: the deskew started {measured:g} cycles after its load, not {expected}"]
    return []


async def deskewed_byte(dut, seed):
    """The tt plant's centre codes and one requested deskew, which leaves the sequencer in Done."""
    byte = await trained_byte(dut, "tt", seed)
    await byte.write(logic.CTRL, 2)
    await byte.wait_idle(limit_us=200, poll_ps=PHASE_POLL_PS)
    status = await byte.status()
    if not status["done"] or not byte.done_ps:
        raise BenchError(f"the requested deskew ended {status['phase']} with fail {status['fail']}")
    return byte


async def wait_cycles_after(time_ps, cycles):
    await Timer(time_ps + cycles * CORE_PERIOD_PS - now_ps(), unit="ps")


@cocotb.test()
async def interval_late_write(dut):
    """INTERVAL = 1 written 3,000 cycles after Done starts a deskew one interval after the write."""
    start_s = cpu_s()
    byte = await deskewed_byte(dut, seed=111)
    await wait_cycles_after(byte.done_ps[-1], 3000)
    await byte.write(logic.INTERVAL, 1)
    written_ps = byte.access_edge_ps
    started_ps = await sweep_start(byte, 3 * INTERVAL_PS)
    if started_ps is None:
        misses = ["no deskew within three intervals of a write 3,000 cycles after Done"]
    else:
        misses = interval_start_misses("late write", started_ps - written_ps, 1, FROM_WRITE_CYCLES)
    misses += byte.problems()
    cpu_note("interval_late_write", start_s)
    check(misses, "late INTERVAL write")


@cocotb.test()
async def interval_change(dut):
    """INTERVAL changed while it counts: 0 stops the count, and a new value counts from its own write."""
    start_s = cpu_s()
    byte = await deskewed_byte(dut, seed=112)
    misses = []
    await byte.write(logic.INTERVAL, 1)
    await wait_cycles_after(byte.access_edge_ps, 500)
    await byte.write(logic.INTERVAL, 0)
    stopped_ps = byte.access_edge_ps
    if await sweep_start(byte, 2 * INTERVAL_PS) is not None:
        misses.append("a deskew started after INTERVAL was written 0")

    # 3 intervals, cut to one after 1,000 cycles
    await byte.write(logic.INTERVAL, 3)
    await wait_cycles_after(byte.access_edge_ps, 1000)
    await byte.write(logic.INTERVAL, 1)
    written_ps = byte.access_edge_ps
    started_ps = await sweep_start(byte, 4 * INTERVAL_PS)
    if started_ps is None:
        misses.append("no deskew within four intervals of INTERVAL = 1")
    else:
        misses += interval_start_misses("changed from 3 to 1", started_ps - written_ps, 1, FROM_WRITE_CYCLES)
    cocotb.log.info(f"INTERVAL = 0 held off every deskew for {(written_ps - stopped_ps) / CORE_PERIOD_PS:g} cycles")
    misses += byte.problems()
    cpu_note("interval_change", start_s)
    check(misses, "INTERVAL changed while counting")


@cocotb.test()
async def interval_bursts(dut):
    """Test bursts while INTERVAL counts: the count runs through them, and a deskew due in a burst follows it."""
    start_s = cpu_s()
    byte = await deskewed_byte(dut, seed=113)
    misses = []
    await byte.write(logic.INTERVAL, 2)
    written_ps = byte.access_edge_ps
    due_ps = written_ps + (2 * INTERVAL_CYCLES + FROM_WRITE_CYCLES) * CORE_PERIOD_PS

    # a burst every 900 cycles, the last one sent 20 cycles before the deskew falls due
    byte.expect_preamble_ui = logic.CORE_WORD_UI
    first = len(byte.bursts)
    for cycles in (300, 1200, 2 * INTERVAL_CYCLES - 20):
        await wait_cycles_after(written_ps, cycles)
        await byte.write(logic.CTRL, 4)
    started_ps = await sweep_start(byte, 2 * INTERVAL_PS)
    byte.expect_preamble_ui = 2 * logic.CORE_WORD_UI
    if started_ps is None:
        misses.append("no deskew within two intervals of the last test burst")
        started_ps = now_ps()
    sent = [burst["start_ps"] for burst in byte.bursts[first:] if burst["start_ps"] < started_ps]
    if len(sent) != 3:
        misses.append(f"{len(sent)} test bursts went out before the deskew, not 3")
    elif not sent[-1] < due_ps:
        misses.append("the last test burst started after the deskew fell due")
    returned = [time for time in byte.done_ps if due_ps <= time <= started_ps]
    if not returned:
        misses.append("the sequencer was not back in Done between the deskew falling due and its start")
    elif started_ps - returned[-1] != FROM_DONE_CYCLES * CORE_PERIOD_PS:
        misses.append(f"the queued deskew started {(started_ps - returned[-1]) / CORE_PERIOD_PS:g} cycles after "
                      f"the last test burst, not {FROM_DONE_CYCLES}")
    else:
        cocotb.log.info(f"the deskew fell due during a test burst and started "
                        f"{(started_ps - due_ps) / CORE_PERIOD_PS:g} cycles late, when the burst ended")
    misses += byte.problems()
    cpu_note("interval_bursts", start_s)
    check(misses, "test bursts while INTERVAL counts")


def phase_started_ps(byte, phase, after_ps):
    for time, name in byte.phase_changes:
        if name == phase and time >= after_ps:
            return time
    return None


@cocotb.test()
async def ctrl_while_busy(dut):
    """CTRL written while the sequencer is busy: every command is held, shown in STATUS and taken in turn."""
    start_s = cpu_s()
    byte = await trained_byte(dut, "tt", seed=121)
    misses = []

    # short time-outs end the deskew and the training that the held commands start
    await byte.write(logic.TIMEOUT, logic.timeout_word(trim=10, deskew=10))

    # a deskew written during a test burst from Idle
    byte.expect_preamble_ui = logic.CORE_WORD_UI
    await byte.write(logic.CTRL, 4)
    await byte.write(logic.CTRL, 2)
    status = await byte.status()
    if not status["busy"] or status["pending"] != ["deskew"]:
        misses.append(f"during the test burst STATUS reads busy {status['busy']}, pending {status['pending']}")
    started_ps = await sweep_start(byte, 2 * INTERVAL_PS)
    byte.expect_preamble_ui = 2 * logic.CORE_WORD_UI
    if started_ps is None:
        raise BenchError("the held deskew did not start after the test burst")

    # a training and a burst written during the deskew
    await byte.write(logic.CTRL, 1)
    await byte.write(logic.CTRL, 4)
    status = await byte.status()
    if status["phase"] != "deskew" or status["pending"] != ["train", "burst"]:
        misses.append(f"during the deskew STATUS reads phase {status['phase']}, pending {status['pending']}")
    trained_ps = None
    while trained_ps is None:
        await First(*(RisingEdge(pin) for pin in (dut.done_o, dut.fail_o)), Timer(4 * INTERVAL_PS, unit="ps"))
        trained_ps = phase_started_ps(byte, "trim", started_ps)
        if now_ps() - started_ps > 4 * INTERVAL_PS:
            raise BenchError("the held training did not start")
    byte.expect_preamble_ui = logic.CORE_WORD_UI
    await byte.wait_idle(limit_us=20)
    state = await byte.state()
    deskew_fail = [time for time in byte.fail_ps if started_ps < time <= trained_ps]
    if not deskew_fail:
        misses.append("the deskew did not end in Fail before the training started")
    elif (trained_ps - deskew_fail[0]) / CORE_PERIOD_PS > 128:
        misses.append(f"the training started {(trained_ps - deskew_fail[0]) / CORE_PERIOD_PS:g} cycles after "
                      f"the deskew failed, more than the burst left on the line can take")
    last = byte.bursts[-1]
    if not last["start_ps"] > trained_ps or last.get("data", np.zeros((0, 0))).shape[1] != 16 * TRAINING_WORDS:
        misses.append("the held test burst was not sent after the training")
    if not state["fail"] or state["phase"] != "trim" or state["phase_timeout"] != 1 or state["pending"]:
        misses.append(f"after the held commands STATUS reads fail {state['fail']}, phase {state['phase']}, "
                      f"time-outs {state['phase_timeout']:#x}, pending {state['pending']}")
    if state["trainings"]:
        misses.append(f"STATUS counts {state['trainings']} completed trainings, none completed")

    # in Fail a deskew alone is refused
    _, error = await byte.transfer(logic.CTRL, 2)
    status = await byte.status()
    if not error or status["pending"]:
        misses.append(f"a deskew written in Fail answered pslverr {error}, pending {status['pending']}")

    # a deskew held through a test burst from Fail is dropped there
    bursts = len(byte.bursts)
    await byte.write(logic.CTRL, 4)
    await byte.write(logic.CTRL, 2)
    status = await byte.status()
    held = status["pending"]
    await byte.wait_idle(limit_us=20)
    status = await byte.status()
    if held != ["deskew"] or status["pending"] or not status["fail"] or len(byte.bursts) != bursts + 1:
        misses.append(f"a deskew held through a burst from Fail: pending {held} during the burst, then "
                      f"{status['pending']}, fail {status['fail']}, {len(byte.bursts) - bursts} bursts")
    if await sweep_start(byte, 200 * CORE_PERIOD_PS) is not None:
        misses.append("a deskew ran from Fail")
    misses += byte.problems()
    cpu_note("ctrl_while_busy", start_s)
    check(misses, "CTRL while busy")


def before_codes():
    """Codes written before a phase is made to time out, each far from every code that training finds."""
    return Codes.uniform(trim_p=9, trim_n=-9, threshold_up=12, threshold_dn=4, delay=5)


def trims_misses(state, plant, before, comparators):
    """The first comparators trained to within one code of their 50% point, the others at their codes from before."""
    misses = []
    for index in range(2 * logic.LANES):
        lane, side = divmod(index, 2)
        name, sign = (("trim_p", 1), ("trim_n", -1))[side]
        if index < comparators:
            expected = plant.model.null_trim(sign, plant.offsets_v[lane, side])
            if abs(state[name][lane] - expected) > 1:
                misses.append(f"lane {lane} {name} {state[name][lane]}, its 50% point is at {expected}")
        elif state[name][lane] != getattr(before, name)[lane]:
            misses.append(f"lane {lane} {name} {state[name][lane]}, written {getattr(before, name)[lane]} before")
    return misses


def codes_misses(state, before, names, lanes=range(logic.LANES)):
    misses = []
    for name in names:
        for lane in lanes:
            if lane < len(state[name]) and state[name][lane] != getattr(before, name)[lane]:
                misses.append(f"lane {lane} {name} {state[name][lane]}, written {getattr(before, name)[lane]} before")
    return misses


def pin_misses(byte, state):
    """The pins show the registers once the sequencer has stopped."""
    pins = byte.pin_codes()
    return [f"{name} pins {getattr(pins, name).tolist()} against registers {state[name]}"
            for name in ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay")
            if getattr(pins, name).tolist() != state[name]]


async def timed_out(byte, phase, exponent, command):
    """Run a command with one phase's time-out cut to 2^exponent cycles; returns the state and its misses."""
    await byte.write(logic.TIMEOUT, logic.timeout_word(**{phase: exponent}))
    issued_ps = now_ps()
    await byte.write(logic.CTRL, command)
    await byte.wait_idle(limit_us=200, poll_ps=PHASE_POLL_PS)
    state = await byte.state()
    misses = []
    flag = 1 << logic.TIMED_PHASES.index(phase)
    if not state["fail"] or state["phase"] != phase or state["phase_timeout"] != flag or state["phase_fail"]:
        misses.append(f"ended fail {state['fail']} in phase {state['phase']}, time-outs {state['phase_timeout']:#x}, "
                      f"failures {state['phase_fail']:#x}")
    began_ps = phase_started_ps(byte, phase, issued_ps)
    failed = [time for time in byte.fail_ps if time > issued_ps]
    if began_ps is None or not failed:
        misses.append(f"no {phase} phase, or no Fail, after the command")
    else:
        cycles = (failed[0] - began_ps) / CORE_PERIOD_PS
        cocotb.log.info(f"{phase} time-out of 2^{exponent} cycles: Fail {cycles:g} cycles after the phase began")
        if cycles != 2 ** exponent + 1:
            misses.append(f"Fail came {cycles:g} cycles after the {phase} phase began, not 2^{exponent} + 1")
    misses += pin_misses(byte, state)
    return state, misses


@cocotb.test()
async def timeout_trim(dut):
    """A trim time-out of 1,024 cycles: flag, phase, finished trims kept and the rest as before."""
    start_s = cpu_s()
    before = before_codes()
    byte = Byte(dut, load_plant("tt"), seed=131)
    await byte.start()
    await byte.set_codes(before)
    state, misses = await timed_out(byte, "trim", 10, 1)
    finished = 0
    while finished < 2 * logic.LANES:
        lane, side = divmod(finished, 2)
        name = ("trim_p", "trim_n")[side]
        if state[name][lane] == getattr(before, name)[lane]:
            break
        finished += 1
    if not 0 < finished < 2 * logic.LANES:
        misses.append(f"{finished} comparators finished in 1,024 cycles")
    cocotb.log.info(f"{finished} comparators trimmed before the time-out")
    misses += trims_misses(state, byte.plant, before, finished)
    misses += codes_misses(state, before, ("threshold_up", "threshold_dn", "delay"))
    misses += byte.problems()
    cpu_note("timeout_trim", start_s)
    check(misses, "trim time-out")


@cocotb.test()
async def timeout_coarse(dut):
    """A coarse deskew time-out of 1,024 cycles: flag, phase, the trims kept and the other codes as before."""
    start_s = cpu_s()
    before = before_codes()
    byte = Byte(dut, load_plant("tt"), seed=132)
    await byte.start()
    await byte.set_codes(before)
    state, misses = await timed_out(byte, "coarse", 10, 1)
    misses += trims_misses(state, byte.plant, before, 2 * logic.LANES)
    misses += codes_misses(state, before, ("threshold_up", "threshold_dn", "delay"))
    misses += byte.problems()
    cpu_note("timeout_coarse", start_s)
    check(misses, "coarse time-out")


@cocotb.test()
async def timeout_threshold(dut):
    """A threshold time-out of 1,024 cycles: flag, phase, the finished sweeps kept and the rest as before."""
    start_s = cpu_s()
    before = before_codes()
    byte = Byte(dut, load_plant("tt"), seed=133)
    await byte.start()
    await byte.set_codes(before)
    state, misses = await timed_out(byte, "threshold", 10, 1)
    misses += trims_misses(state, byte.plant, before, 2 * logic.LANES)

    # the coarse sweep's delays, from the bench's own runs
    for lane in range(logic.DQ_LANES):
        window = passing_window(reference_runs(byte.bursts, lane, 0, 64), prefer_closed=True)
        if window is None or state["delay"][lane] != window.centre:
            misses.append(f"DQ{lane} delay {state['delay'][lane]}, the coarse sweep's runs give "
                          f"{None if window is None else window.centre}")

    # sweeps in order: DQ up, DQ down, strobe up, strobe down
    windows = model_windows(byte.plant)
    sweeps = [("threshold_up", range(logic.DQ_LANES), "dq_threshold_up"),
              ("threshold_dn", range(logic.DQ_LANES), "dq_threshold_dn"),
              ("threshold_up", [logic.STROBE_LANE], "dqs_threshold_up"),
              ("threshold_dn", [logic.STROBE_LANE], "dqs_threshold_dn")]
    finished = [bool(codes_misses(state, before, [name], lanes)) for name, lanes, _ in sweeps]
    if finished != sorted(finished, reverse=True) or all(finished) or not any(finished):
        misses.append(f"finished sweeps {finished}, not one or more of the first ones")
    for done, (name, lanes, key) in zip(finished, sweeps):
        if not done:
            misses += codes_misses(state, before, [name], lanes)
            continue
        for lane in lanes:
            owners = [windows[lane]] if lane < logic.DQ_LANES else windows
            for entry in owners:
                window = entry["windows"][key]
                if not window.low <= state[name][lane] <= window.high:
                    misses.append(f"lane {lane} {name} {state[name][lane]} outside {window.low}..{window.high}")
    cocotb.log.info(f"threshold sweeps finished before the time-out: {finished}")
    misses += byte.problems()
    cpu_note("timeout_threshold", start_s)
    check(misses, "threshold time-out")


@cocotb.test()
async def timeout_deskew(dut):
    """A deskew time-out of 1,024 cycles: flag, phase and every code as before."""
    start_s = cpu_s()
    byte = await trained_byte(dut, "tt", seed=134)
    before = centre_codes(byte.plant)
    state, misses = await timed_out(byte, "deskew", 10, 2)
    misses += codes_misses(state, before, ("trim_p", "trim_n", "threshold_up", "threshold_dn", "delay"))
    misses += byte.problems()
    cpu_note("timeout_deskew", start_s)
    check(misses, "deskew time-out")


if os.environ.get("HEATH_PLANT"):

    @cocotb.test()
    async def train_alone(dut):
        """Training on one given plant file, for the lane bench."""
        plant = bench_plant(os.environ["HEATH_PLANT"])
        byte = Byte(dut, plant, seed=91)
        await byte.start()
        state = await run_training(byte)
        WORKDIR.mkdir(parents=True, exist_ok=True)
        outcome = {**codes_table(state), "done": state["done"], "fail": state["fail"], "phase": state["phase"],
                   "phase_fail": state["phase_fail"], "phase_timeout": state["phase_timeout"],
                   "flags": state["flags"], "round_trip": state["round_trip"], "problems": byte.problems()}
        (WORKDIR / "train.json").write_text(json.dumps(outcome, indent=1))
        if not state["done"] or state["fail"]:
            raise BenchError(f"training ended {state['phase']} with fail {state['fail']}")
