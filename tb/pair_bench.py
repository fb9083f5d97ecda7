import json
import os
from collections import deque

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

from dael import lane_model

DIES = ("leader", "follower")
LANES = 16

STATES = ["IDLE", "ZCAL", "SYNC", "REQ", "SERVE", "COARSE", "LAG", "ECHOPH", "EG", "RC", "FINE", "TRIME", "TRIMO",
          "PHSCAN", "CKOFS", "CENTRE", "CKFIX", "CHECK", "PASS", "READY", "WINDOW", "FAIL"]
CAUSES = ["NONE", "ZCAL_END", "ZCAL_TIME", "SYNC_TIME", "ACK_TIME", "SERVE_TIME", "COARSE_END", "LAG_NONE",
          "ECHOPH_NONE", "EG_END", "RC_END", "FINE_END", "TRIME_END", "TRIMO_END", "BARRIER_TIME", "PHASE_NONE",
          "CKOFS_END", "PRBS", "PASS_TIME", "WINDOW_TIME", "RECENTRE", "PARTNER", "STEP_TIME"]
SB = ["REQ", "ACK", "DONE", "SEND", "PASS", "WIN", "BUSY", "FAIL"]
CTRL = 0x24          # full duplex, re-centring on, ckofs polarity as reset
READ_LATENCY = 2     # cycles from an address on the bus to its data

# LANE READS
STATUS, LANE_READ, LANE_DATA = 0x01, 0x10, 0x11
READ_DONE = 1 << 8   # in STATUS; LANE_DATA carries it in bit 15
READ_FIELDS = 7      # rc, eg, ofs, trim_even, trim_odd, ph, ckofs
READ_LIMIT = 40      # cycles from LANE_READ's write to LANE_DATA, over twice READ_LAG

# OBSERVATION LAYOUT OF d2d_pair, LOW BITS FIRST
FIELDS = [("tx_word", 256), ("user_rx", 256), ("mid", 16), ("rc", 48), ("eg", 80), ("ofs", 96), ("ofs_s", 16),
          ("trim_even", 80), ("trim_odd", 80), ("ph", 96), ("ckofs", 96), ("ckofs_s", 16), ("zcal_leg", 1),
          ("zcal_chop", 1), ("zcal_code", 5), ("zu", 5), ("zd", 5), ("tx_ready", 1), ("rx_valid", 1),
          ("ck_en", 1), ("link_ready", 1), ("link_fail", 1), ("state", 5), ("sb_out", 8), ("window", 16)]
OFFSET = {}
position = 0
for name, width in FIELDS:
    OFFSET[name] = (position, width)
    position += width
CODE_START = OFFSET["mid"][0]
CODE_BITS = OFFSET["zcal_leg"][0] - CODE_START
LANE_CODES = [("mid", 1), ("rc", 3), ("eg", 5), ("ofs", 6), ("ofs_s", 1), ("trim_even", 5), ("trim_odd", 5),
              ("ph", 6), ("ckofs", 6), ("ckofs_s", 1)]
TRACE_KEYS = ("rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s")

# the observation as bytes: tx words first, the codes on whole bytes, the narrow fields above them
OBS_BYTES = (position + 7) // 8
CODE_BYTES = slice(CODE_START // 8, (CODE_START + CODE_BITS) // 8)
TAIL_START = OFFSET["zcal_leg"][0]
TAIL = {name: (start - TAIL_START, (1 << width) - 1) for name, (start, width) in OFFSET.items() if start >= TAIL_START}
assert CODE_START % 8 == 0 and CODE_BITS % 8 == 0
assert [name for name, _ in LANE_CODES] == list(lane_model.CODE_KEYS[2:])
TRACE_ROWS = [[name for name, _ in LANE_CODES].index(key) for key in TRACE_KEYS]


def code_gather():
    """Index into the code field's bits of each lane code's eight bits, row by row of LANE_CODES and lane by
    lane; the bits above a code's width index the spare zero bit after the field."""
    index = np.full((len(LANE_CODES) * LANES, 8), CODE_BITS)
    start = 0
    for row, (name, width) in enumerate(LANE_CODES):
        for lane in range(LANES):
            index[row * LANES + lane, :width] = start + lane * width + np.arange(width)
        start += width * LANES
    return index


CODE_GATHER = code_gather()

# USER DATA: PRBS15, so that the PRBS7 checkers would reject it
PRBS15_BITS = 32767


def prbs15_words():
    state = 0x7FFF
    bits = np.zeros(PRBS15_BITS + 16, np.uint8)
    for n in range(PRBS15_BITS):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits[n] = new
    bits[PRBS15_BITS:] = bits[:16]
    index = (np.arange(PRBS15_BITS)[:, None] * 16 + np.arange(16)[None, :]) % PRBS15_BITS
    return (bits[index].astype(np.uint32) << np.arange(16, dtype=np.uint32)).sum(1).astype(np.uint16)


def unpack_codes(packed):
    """The code field (bytes, low bit first) as a matrix (LANE_CODES, lane)."""
    raw = np.append(np.unpackbits(np.frombuffer(packed, np.uint8), bitorder="little"), np.uint8(0))
    values = np.packbits(raw[CODE_GATHER], axis=1, bitorder="little")
    return values.reshape(len(LANE_CODES), LANES).astype(np.int64)


def pack_words(*arrays):
    """The words of the arrays, one after the other from the low bits, as one integer."""
    return int.from_bytes(b"".join([np.asarray(array, "<u2").tobytes() for array in arrays]), "little")


class Die:
    def __init__(self, link, name, bank, zcal, lanes):
        self.link, self.name, self.bank, self.zcal, self.lanes = link, name, bank, zcal, lanes
        self.dut_in = getattr(link.dut, f"in_{name}")
        self.dut_obs = getattr(link.dut, f"obs_{name}")
        self.dut_addr = getattr(link.dut, f"addr_{name}")
        self.dut_wdata = getattr(link.dut, f"wdata_{name}")
        self.dut_we = getattr(link.dut, f"we_{name}")
        self.dut_rdata = getattr(link.dut, f"rdata_{name}")
        self.dut_rst = getattr(link.dut, f"rst_n_{name}")
        self.bus = deque()
        self.reads = {}
        self.last_read = None         # (address, data, cycle of the data)
        self.pending_reads = deque()
        self.codes_packed = None
        self.codes = None
        self.code_matrix = None
        self.model_matrix = None
        self.we = 0
        self.state = 0
        self.flags = 0
        self.stuck = {}
        self.extra_offset = None
        self.user_index = 1000 * (1 if name == "leader" else 2) + np.arange(LANES) * 2047
        self.history = np.zeros((LANES, 15), np.uint8)
        self.checks = deque()
        self.user_errors = np.zeros(LANES, np.int64)
        self.user_words = 0
        self.state_log = [(0, "IDLE")]
        self.code_log = []
        self.ready_cycle = None
        self.ctrl = CTRL
        self.window = 0
        self.windows_checked = 0
        self.window_changes = []      # (cycle, lane): a code moved inside the lane's own settle or count

    # observation of this cycle
    def observe(self, value):
        self.raw = raw = value.to_bytes(OBS_BYTES, "little")
        tail = value >> TAIL_START
        self.tx = np.frombuffer(raw, "<u2", LANES)
        self.state = tail >> TAIL["state"][0] & TAIL["state"][1]
        self.flags = tail >> TAIL["sb_out"][0] & TAIL["sb_out"][1]
        window = tail >> TAIL["window"][0] & TAIL["window"][1]
        self.windows_checked += (window & ~self.window).bit_count()
        zu, zd = tail >> TAIL["zu"][0] & TAIL["zu"][1], tail >> TAIL["zd"][0] & TAIL["zd"][1]
        packed = raw[CODE_BYTES]
        if packed != self.codes_packed:
            previous = self.code_matrix
            self.codes_packed = packed
            self.code_matrix = unpack_codes(packed)
            self.codes = dict(zip((name for name, _ in LANE_CODES), self.code_matrix))
            self.model_matrix = None
            trace = self.code_matrix[TRACE_ROWS]
            self.code_log.append((self.link.cycle, trace.T))  # lane, key; a list when written
            if previous is not None:
                # mid follows the transmit selection of the whole end, not a lane's calibration
                moved = (previous[TRACE_ROWS] != trace).any(0)
                inside = window & self.window
                for lane in np.flatnonzero(moved):
                    if inside >> int(lane) & 1:
                        self.window_changes.append((self.link.cycle, int(lane)))
        self.window = window
        if self.model_matrix is None or zu != self.zu or zd != self.zd:
            self.zu, self.zd = zu, zd
            # the bank's code matrix: zu, zd, then the lane codes
            self.model_matrix = np.concatenate([np.array([[zu] * self.lanes, [zd] * self.lanes], np.int64),
                                                self.code_matrix[:, :self.lanes]])
            self.model_matrix.setflags(write=False)
        self.zcal_leg = tail >> TAIL["zcal_leg"][0] & 1
        self.zcal_chop = tail >> TAIL["zcal_chop"][0] & 1
        self.zcal_code = tail >> TAIL["zcal_code"][0] & TAIL["zcal_code"][1]
        self.tx_ready = tail >> TAIL["tx_ready"][0] & 1
        self.rx_valid = tail >> TAIL["rx_valid"][0] & 1

    def model_codes(self):
        codes = {key: self.codes[key][:self.lanes] for key in ("mid", "rc", "eg", "ofs", "ofs_s", "trim_even",
                                                                 "trim_odd", "ph", "ckofs", "ckofs_s")}
        codes["zu"] = np.full(self.lanes, self.zu)
        codes["zd"] = np.full(self.lanes, self.zd)
        return codes

    def flag(self, name):
        return bool(self.flags >> SB.index(name) & 1)

    def state_name(self):
        return STATES[self.state] if self.state < len(STATES) else str(self.state)

    def lane_codes(self):
        result = []
        for lane in range(self.lanes):
            codes = {key: int(self.codes[key][lane]) for key in ("mid", "rc", "eg", "ofs", "ofs_s", "trim_even",
                                                                   "trim_odd", "ph", "ckofs", "ckofs_s")}
            codes["zu"], codes["zd"] = int(self.zu), int(self.zd)
            result.append(codes)
        return result

    # user data checked against its own recurrence, so that no alignment is needed
    def check_user(self, user_rx, guard):
        if not self.rx_valid and not any(entry[0] for entry in self.checks):
            self.checks.clear()
            return
        bits = np.unpackbits(np.frombuffer(np.asarray(user_rx, "<u2").tobytes(), np.uint8).reshape(LANES, 2),
                             axis=1, bitorder="little")
        stream = np.concatenate([self.history, bits], 1)
        miss = (stream[:, 15:] != (stream[:, :16] ^ stream[:, 1:17])).sum(1)
        self.history = stream[:, -15:]
        self.checks.append((bool(self.rx_valid), miss))
        if len(self.checks) > 2 * guard:
            window = list(self.checks)
            valid = all(entry[0] for entry in window)
            centre = window[guard]
            if valid:
                self.user_errors += centre[1]
                self.user_words += 1
            self.checks.popleft()


class Link:
    def __init__(self, dut, scenario):
        self.dut = dut
        self.scenario = scenario
        self.cycle = 0
        self.guard = scenario.get("guard", 8)
        self.lanes = scenario["lanes"]
        self.user_table = prbs15_words()
        self.dies = {}
        self.pair = None
        for name in DIES:
            self.dies[name] = Die(self, name, None, None, self.lanes)
            self.new_bank(name, scenario[name])
        self.hooks = []
        self.falling = FallingEdge(dut.clk)

    def new_bank(self, name, setup):
        params = self.scenario["params"][setup.get("params", "nominal")]
        arguments = (params, self.lanes, setup["seeds"], setup["own_to_far_ps"], setup["delay_bits"], setup["rng_seed"])
        if "transistors" in self.scenario:
            from dael import offset_bench
            bank = offset_bench.TransistorBank(*arguments, draws=setup.get("draws"),
                                               transistors=self.scenario["transistors"], die=name)
        else:
            bank = lane_model.LaneBank(*arguments, draws=setup.get("draws"))
        if "condition" in setup:
            bank.set_condition(*setup["condition"])
        die = self.dies[name]
        die.bank = bank
        die.follows = hasattr(bank, "follow")
        # both ends' plain lane banks receive together
        banks = [self.dies[end].bank for end in DIES if end in self.dies]
        plain = len(banks) == 2 and all(type(end).receive is lane_model.LaneBank.receive for end in banks)
        self.pair = lane_model.BankPair(*banks) if plain and banks[0].history_bits == banks[1].history_bits else None
        die.zcal = lane_model.ZcalModel(params, setup.get("zcal_seed"))
        die.zcal_memo = {}

    async def step(self, count=1):
        lanes = self.lanes
        leader, follower = self.dies["leader"], self.dies["follower"]
        for _ in range(count):
            await self.falling
            self.cycle += 1
            for die in (leader, follower):
                die.observe(self.dut_value(die.dut_obs))
                # the bus registers the address on the way in and the data on the way out
                if die.pending_reads and die.pending_reads[0][1] <= self.cycle:
                    address, data = die.pending_reads.popleft()[0], int(die.dut_rdata.value)
                    die.reads[address] = data
                    die.last_read = (address, data, self.cycle)
            if self.pair is not None:
                received = self.pair.receive((leader.model_matrix, follower.model_matrix),
                                             (leader.tx[:lanes], follower.tx[:lanes]))
            for end, (die, partner) in enumerate(((leader, follower), (follower, leader))):
                if die.follows:
                    die.bank.follow(die.model_codes(), die.state_name(), partner.codes["mid"][:lanes], die.window)
                rx = np.zeros(LANES, np.uint16)
                if self.pair is not None:
                    rx[:lanes] = received[end]
                else:
                    rx[:lanes] = die.bank.receive(die.model_matrix, die.tx[:lanes], partner.tx[:lanes],
                                                  partner.codes["mid"][:lanes])
                for lane, value in die.stuck.items():
                    rx[lane] = 0xFFFF if value else 0
                die.rx = rx
                # the comparator model holds no state, so its decisions are looked up once
                leg = "down" if die.zcal_leg else "up"
                key = (leg, die.zcal_code, die.zcal_chop, die.zu if leg == "down" else None)
                if key not in die.zcal_memo:
                    die.zcal_memo[key] = die.zcal.compare(*key[:3], up_code=key[3])
                cmp = die.zcal_memo[key]
                if die.tx_ready:
                    die.user_index += 1
                user = self.user_table[die.user_index % PRBS15_BITS]
                die.dut_in.value = pack_words(rx, user) | (int(cmp) << 512)
                if die.rx_valid or die.checks:
                    die.check_user(np.frombuffer(die.raw, "<u2", LANES, OFFSET["user_rx"][0] // 8), self.guard)
                # register bus, one access a cycle; write enable driven on change
                we = 0
                if die.bus:
                    kind, address, data = die.bus.popleft()
                    die.dut_addr.value = address
                    if kind == "write":
                        die.dut_wdata.value = data
                        we = 1
                    else:
                        die.pending_reads.append((address, self.cycle + READ_LATENCY))
                if we != die.we:
                    die.dut_we.value = we
                    die.we = we
                name = die.state_name()
                if name != die.state_log[-1][1]:
                    die.state_log.append((self.cycle, name))
                    if name == "READY" and die.ready_cycle is None:
                        die.ready_cycle = self.cycle
                        die.partner_at_ready = partner.state_name()
            for hook in list(self.hooks):
                hook(self)

    @staticmethod
    def dut_value(handle):
        return int(handle.value)

    def write(self, die, address, data):
        self.dies[die].bus.append(("write", address, data))

    def read(self, die, address):
        self.dies[die].bus.append(("read", address, None))

    async def read_now(self, die, addresses):
        for address in addresses:
            self.read(die, address)
        await self.step(len(addresses) + READ_LATENCY + 1)
        return {address: self.dies[die].reads.get(address) for address in addresses}

    def start(self, die):
        self.write(die, 0x00, 0x10 | self.dies[die].ctrl)

    async def run_until(self, condition, limit):
        for _ in range(limit):
            if condition(self):
                return True
            await self.step()
        return condition(self)

    def both(self, *names):
        return all(self.dies[d].state_name() in names for d in DIES)

    def any_in(self, *names):
        return any(self.dies[d].state_name() in names for d in DIES)

    async def reset(self, dies, cycles=4):
        for name in dies:
            self.dies[name].dut_rst.value = 0
        await self.step(cycles)
        for name in dies:
            self.dies[name].dut_rst.value = 1
        await self.step(2)

    async def status(self, die):
        values = await self.read_now(die, [0x01, 0x02, 0x03, 0x04, 0x0C, 0x0D, 0x0E])
        cause = values[0x02] or 0
        return {"cause": CAUSES[cause & 31] if (cause & 31) < len(CAUSES) else str(cause & 31),
                "cause_lane": (cause >> 8) & 15, "fail_mask": values[0x03], "steps": values[0x04],
                "cycles": values[0x0C], "windows": values[0x0D], "restarts": values[0x0E]}

    def summary(self, die):
        d = self.dies[die]
        return {"state": d.state_name(), "codes": d.lane_codes(), "flags": {n: d.flag(n) for n in SB},
                "user_errors": d.user_errors.tolist(), "user_words": d.user_words,
                "states": d.state_log, "ready_cycle": d.ready_cycle, "code_trace": d.code_log,
                "partner_at_ready": getattr(d, "partner_at_ready", None),
                "windows_checked": d.windows_checked, "window_changes": d.window_changes[:20],
                "window_change_count": len(d.window_changes),
                "offsets": [d.bank.offsets(lane) for lane in range(self.lanes)]}


# CASES

async def bring_up(link, limit, skew=0, first="leader", during=None):
    """during: a coroutine function awaited once both ends have started, while they train."""
    second = "follower" if first == "leader" else "leader"
    link.start(first)
    if skew:
        await link.step(skew)
    link.start(second)
    if during is not None:
        started = link.cycle
        await during()
        limit = max(0, limit - (link.cycle - started))
    await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"), limit)
    if not link.any_in("FAIL"):
        await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"), 200)


async def finish(link, result):
    for name in DIES:
        result[name] = link.summary(name)
        result[name].update(await link.status(name))
    result["cycles_run"] = link.cycle


async def case_bringup(link, sc, result):
    await bring_up(link, sc["limit"], sc.get("skew", 0), sc.get("first", "leader"))
    result["bringup_cycle"] = link.cycle
    await link.step(sc.get("after", 600))


async def case_stuck_at_check(link, sc, result):
    def force(l):
        for name, lanes in sc["stuck_at_check"].items():
            die = l.dies[name]
            if die.state_name() == "CHECK" and not die.stuck:
                die.stuck = {int(lane): value for lane, value in lanes.items()}
    link.hooks.append(force)
    await bring_up(link, sc["limit"])


async def case_no_ack(link, sc, result):
    link.start("leader")
    await link.run_until(lambda l: l.dies["leader"].state_name() == "FAIL", sc["limit"])
    result["fail_cycle"] = link.cycle
    await link.step(50)


async def read_code(link, names, lane, field):
    """One field of one lane over the bus of each end in names at once: a write of LANE_READ, STATUS read
    every cycle until its done bit, then LANE_DATA. An entry keeps the cycle that drove the write, LANE_READ
    as read back, the cycles from the write to the done bit and LANE_DATA; None where one never came."""
    entries = {}
    for name in names:
        die = link.dies[name]
        entries[name] = {"lane": lane, "field": field, "written": link.cycle + 1 + len(die.bus),
                         "selected": None, "done": None, "data": None}
        link.write(name, LANE_READ, field << 4 | lane)
        link.read(name, LANE_READ)
    deadline = max(entry["written"] for entry in entries.values()) + READ_LIMIT
    waiting = set(names)
    while waiting and link.cycle < deadline:
        for name in waiting:
            if not link.dies[name].bus and entries[name]["done"] is None:
                link.read(name, STATUS)
        await link.step()
        for name in list(waiting):
            entry, reply = entries[name], link.dies[name].last_read
            if reply is None or reply[2] != link.cycle:
                continue
            address, data, _ = reply
            # a reply is taken only for a read driven after the write, never one left from the read before
            if link.cycle - READ_LATENCY <= entry["written"]:
                continue
            if address == LANE_READ:
                entry["selected"] = data
            elif address == STATUS and data & READ_DONE and entry["done"] is None:
                entry["done"] = link.cycle - entry["written"]
                link.read(name, LANE_DATA)
            elif address == LANE_DATA:
                entry["data"] = data
                waiting.discard(name)
    return entries


async def read_codes(link, names):
    """Every field but the error count of every lane over the bus, field by field, on each end in names."""
    reads = {name: [] for name in names}
    for field in range(READ_FIELDS):
        for lane in range(LANES):
            entries = await read_code(link, names, lane, field)
            for name in names:
                reads[name].append(entries[name])
    return reads


async def case_mode(link, sc, result):
    during = None
    if sc.get("read_codes_in"):
        result["bus_reads"] = {"during": {}}

        # each end's codes once it enters the step named, while both train on
        async def read_during():
            for name in DIES:
                die = link.dies[name]
                await link.run_until(lambda l: die.state_name() == sc["read_codes_in"] or l.any_in("FAIL"), sc["limit"])
                if die.state_name() == sc["read_codes_in"]:
                    result["bus_reads"]["during"][name] = (await read_codes(link, [name]))[name]
        during = read_during
    await bring_up(link, sc["limit"], during=during)
    result["initial"] = {name: link.dies[name].state_name() for name in DIES}
    result["phases"] = []
    ready = link.cycle
    if during is not None and link.both("READY"):
        result["bus_reads"]["after"] = await read_codes(link, DIES)
    await link.step(max(0, 400 - (link.cycle - ready)))
    for modes in sc["modes"]:
        phase = {"modes": modes}
        for name in DIES:
            link.dies[name].ctrl = (link.dies[name].ctrl & ~3) | modes[name]
            link.write(name, 0x00, link.dies[name].ctrl)
        await link.step(20)
        start = link.cycle
        done = await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"), sc["limit"])
        phase["cycles"] = link.cycle - start
        phase["ready"] = done and link.both("READY")
        errors_before = {name: int(link.dies[name].user_errors.sum()) for name in DIES}
        words_before = {name: link.dies[name].user_words for name in DIES}
        await link.step(600)
        for name in DIES:
            status = await link.status(name)
            die = link.dies[name]
            phase[name] = {"state": die.state_name(), "steps": status["steps"], "cause": status["cause"],
                           "mid": [int(m) for m in die.codes["mid"][:link.lanes]],
                           "user_errors": int(die.user_errors.sum()) - errors_before[name],
                           "user_words": die.user_words - words_before[name]}
        result["phases"].append(phase)


async def case_drift(link, sc, result):
    await bring_up(link, sc["limit"])
    await link.step(300)
    for name in DIES:
        link.dies[name].ctrl |= 0x04
        link.write(name, 0x0B, sc["interval"])
    result["ramps"] = []
    for ramp in sc["ramps"]:
        for name in DIES:
            ctrl = (link.dies[name].ctrl & ~0x04) | (0x04 if ramp["recentre"] else 0)
            link.dies[name].ctrl = ctrl
            link.write(name, 0x00, ctrl)
        await link.step(10)
        # a window that was open when the register changed runs to its end first
        await link.run_until(lambda l: l.both("READY"), 4000)
        before = {name: (link.dies[name].user_errors.copy(), link.dies[name].user_words,
                         link.dies[name].codes["ph"][:link.lanes].copy()) for name in DIES}
        windows_before = {name: (await link.status(name))["windows"] for name in DIES}
        (v0, t0), (v1, t1) = ramp["from"], ramp["to"]
        for i in range(1, sc["steps"] + 1):
            f = i / sc["steps"]
            for name in DIES:
                link.dies[name].bank.set_condition(v0 + f * (v1 - v0), t0 + f * (t1 - t0))
            await link.step(sc["step_cycles"])
        await link.step(sc["step_cycles"])
        entry = {"recentre": ramp["recentre"], "to": ramp["to"]}
        for name in DIES:
            die = link.dies[name]
            status = await link.status(name)
            entry[name] = {"state": die.state_name(), "cause": status["cause"],
                           "user_errors": int((die.user_errors - before[name][0]).sum()),
                           "user_words": die.user_words - before[name][1],
                           "windows": (status["windows"] or 0) - (windows_before[name] or 0),
                           "ph_moved": int(np.abs(die.codes["ph"][:link.lanes] - before[name][2]).max()),
                           "skew_ps": die.bank.sampling_instants(die.bank.last_codes)[1].tolist()}
        result["ramps"].append(entry)


async def case_reset(link, sc, result):
    link.start("leader")
    link.start("follower")
    target = sc["reset_in"]
    await link.run_until(lambda l: l.dies["leader"].state_name() == target, sc["limit"])
    result["reset_state"] = link.dies["leader"].state_name()
    await link.reset(["leader"], 8)
    leader = link.dies["leader"]
    result["after_reset"] = {"state": leader.state_name(), "flags": leader.flags,
                             "mid": [int(m) for m in leader.codes["mid"]],
                             "ph": [int(p) for p in leader.codes["ph"]]}
    link.new_bank("leader", sc["leader_restart"])
    link.dies["leader"].ctrl = sc["leader"].get("ctrl", CTRL)
    for address, data in sc["leader"].get("writes", []):
        link.write("leader", address, data)
    link.start("leader")
    await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"), sc["limit"])
    await link.step(600)


async def case_restart(link, sc, result):
    await bring_up(link, sc["limit"])
    await link.step(400)
    result["first"] = {name: link.summary(name) for name in DIES}
    await link.reset(list(DIES), 8)
    for name in DIES:
        link.new_bank(name, sc["restart"][name])
        for address, data in sc[name].get("writes", []):
            link.write(name, address, data)
    link.dies["follower"].ready_cycle = link.dies["leader"].ready_cycle = None
    await bring_up(link, sc["limit"])
    await link.step(600)


def signed_ofs(die):
    return [int(v) for v in die.codes["ofs"] * (1 - 2 * die.codes["ofs_s"].astype(np.int64))]


async def case_stop_search(link, sc, result):
    """A mode write or the partner's reset lands in a re-centring window, at the +63 window of the upward
    offset search or at the -63 window that starts the downward one."""
    await bring_up(link, sc["limit"])
    await link.step(300)
    for name in DIES:
        link.write(name, 0x0B, sc["interval"])
    result["events"] = []
    for event in sc["events"]:
        die = link.dies[event["die"]]
        partner_name = "follower" if event["die"] == "leader" else "leader"
        partner = link.dies[partner_name]
        lanes = link.lanes
        entry = {"event": event, "triggered": False}
        result["events"].append(entry)
        # the value each lane held when the window opened
        await link.run_until(lambda l: die.state_name() == "READY", sc["limit"])
        await link.run_until(lambda l: die.state_name() == "WINDOW", sc["limit"])
        before = signed_ofs(die)[:lanes]
        probe = 63 if event["at"] == "up" else -63
        if not await link.run_until(lambda l: die.state_name() == "WINDOW" and probe in signed_ofs(die)[:lanes], 4000):
            continue
        entry["triggered"] = True
        entry["probe_cycle"] = link.cycle
        entry["probed_lanes"] = [lane for lane, value in enumerate(signed_ofs(die)[:lanes]) if value == probe]
        if event["action"] == "mode":
            # the searching end receives only and the partner transmits only, as in the mode case
            die.ctrl = (die.ctrl & ~3) | 2
            partner.ctrl = (partner.ctrl & ~3) | 1
            link.write(event["die"], 0x00, die.ctrl)
            link.write(partner_name, 0x00, partner.ctrl)
        else:
            await link.reset([partner_name], 8)
            for address, data in sc[partner_name].get("writes", []):
                link.write(partner_name, address, data)
            link.write(partner_name, 0x0B, sc["interval"])
            link.start(partner_name)
        await link.step(20)
        entry["ready"] = await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"), sc["limit"]) \
            and link.both("READY")
        after = signed_ofs(die)[:lanes]
        entry["ofs_before"], entry["ofs_after"] = before, after
        entry["ofs_moved"] = max(abs(a - b) for a, b in zip(after, before))
        errors = {name: int(link.dies[name].user_errors.sum()) for name in DIES}
        words = {name: link.dies[name].user_words for name in DIES}
        await link.step(600)
        entry["user_errors"] = {name: int(link.dies[name].user_errors.sum()) - errors[name] for name in DIES}
        entry["user_words"] = {name: link.dies[name].user_words - words[name] for name in DIES}
        entry["states"] = {name: link.dies[name].state_name() for name in DIES}
        if event["action"] == "mode":
            for name in DIES:
                link.dies[name].ctrl = link.dies[name].ctrl & ~3
                link.write(name, 0x00, link.dies[name].ctrl)
            await link.step(20)
            entry["back_to_duplex"] = await link.run_until(lambda l: l.both("READY") or l.any_in("FAIL"),
                                                           sc["limit"]) and link.both("READY")
            await link.step(300)


CASES = {"bringup": case_bringup, "stop_search": case_stop_search, "stuck_at_check": case_stuck_at_check, "no_ack": case_no_ack,
         "mode": case_mode, "drift": case_drift, "reset": case_reset, "restart": case_restart}


@cocotb.test()
async def scenario(dut):
    with open(os.environ["DAEL_SCENARIO"]) as handle:
        sc = json.load(handle)
    for key, params in sc["params"].items():
        sc["params"][key] = {k: v for k, v in params.items()}
        sc["params"][key]["echo_pulse"] = dict(params["echo_pulse"], pulse=np.asarray(params["echo_pulse"]["pulse"]))
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n_leader.value = 0
    dut.rst_n_follower.value = 0
    for name in DIES:
        getattr(dut, f"in_{name}").value = 0
        getattr(dut, f"we_{name}").value = 0
        getattr(dut, f"addr_{name}").value = 0
        getattr(dut, f"wdata_{name}").value = 0
    link = Link(dut, sc)
    for name in DIES:
        link.dies[name].ctrl = sc[name].get("ctrl", CTRL)
        link.dies[name].stuck = {int(k): v for k, v in sc[name].get("stuck", {}).items()}
    await link.step(3)
    dut.rst_n_leader.value = 1
    dut.rst_n_follower.value = 1
    await link.step(2)
    for name in DIES:
        link.write(name, 0x00, link.dies[name].ctrl)
        for address, data in sc[name].get("writes", []):
            link.write(name, address, data)
    await link.step(4)

    result = {"case": sc["case"]}
    try:
        await CASES[sc["case"]](link, sc, result)
        await finish(link, result)
    except Exception as error:  # the result says why the case could not run
        result["error"] = f"{type(error).__name__}: {error}"
        raise
    finally:
        result["cycles_run"] = link.cycle
        if "transistors" in sc:
            for name in DIES:
                link.dies[name].bank.dump(f"{sc['transistors']['dump']}.{name}")
        with open(os.environ["DAEL_RESULT"], "w") as handle:
            handle.write(json.dumps(result, default=lambda x: x.tolist() if hasattr(x, "tolist") else str(x)))
