"""cocotb test: krivt_byte trains eight model lanes, closed loop, and writes what it found."""

import json
import os
import pickle

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from krivt.training import model

SLICERS = ("ep", "em", "op", "om")
CLOCK_NS = 10
# receiver clock phase against the word clock, so that the FIFO crosses a real offset
RX_PHASE_NS = 3.3

REGISTERS = {"discard": 0x02, "timeout": 0x03, "lms_steps": 0x04, "ratio": 0x05,
             "final_words": 0x06}


def signed_code(field):
    magnitude = field & 0x3F
    return -magnitude if field & 0x40 else magnitude


def lane_codes(outputs, lane):
    dqs, refs, cal, gain2, force = outputs
    ref = {name: signed_code((refs[index] >> (7 * lane)) & 0x7F) for index, name in enumerate(SLICERS)}
    return model.Codes(dqs=dqs, ref=ref, cal=bool(cal), gain2=bool(gain2), force=force)


def read_outputs(dut):
    refs = [int(getattr(dut, f"ref_{name}").value) for name in SLICERS]
    return (int(dut.dqs_code.value), refs, int(dut.cal.value), int(dut.gain2.value),
            int(dut.force_select.value))


def to_signed16(value):
    return value - 0x10000 if value & 0x8000 else value


async def write_register(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_rdata.value)


class StuckPad:
    """A lane whose DQ pad is held at one level. Calibration still works, because both converters
    of every slicer then sample VREF, so only the checker can find it."""

    def __init__(self, lane, level):
        self.lane = lane
        self.word_when_stuck = 0xFFFF if level else 0

    def word(self, codes):
        word = self.lane.word(codes)
        return word if codes.cal else self.word_when_stuck


class Receivers:
    def __init__(self, dut, lanes, trace):
        self.dut = dut
        self.lanes = lanes
        self.words = 0
        self.trace = [] if trace else None

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.rx_clk)
            outputs = read_outputs(dut)
            value = 0
            for index, lane in enumerate(self.lanes):
                value |= lane.word(lane_codes(outputs, index)) << (16 * index)
            dut.word.value = value
            if self.trace is not None:
                codes = lane_codes(outputs, 0)
                self.trace.append([self.words, codes.dqs, codes.ref["ep"], codes.ref["em"],
                                   codes.ref["op"], codes.ref["om"], int(codes.cal),
                                   int(codes.gain2), codes.force])
            self.words += 1


@cocotb.test()
async def training(dut):
    with open(os.environ["KRIVT_LOGIC_CASE"]) as handle:
        case = json.load(handle)
    with open(case["params"], "rb") as handle:
        params = pickle.load(handle)
    lanes = [model.Lane(params, seed=lane["seed"], offsets_mv=lane.get("offsets_mv"),
                        data=lane.get("data", "prbs7"), stuck=lane.get("stuck"))
             for lane in case["lanes"]]
    for index, lane in enumerate(case["lanes"]):
        if lane.get("dq_stuck") is not None:
            lanes[index] = StuckPad(lanes[index], lane["dq_stuck"])

    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.word.value = 0
    dut.rx_clk.value = 0
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
    await Timer(RX_PHASE_NS, unit="ns")
    cocotb.start_soon(Clock(dut.rx_clk, CLOCK_NS, unit="ns").start())
    for _ in range(4):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    receivers = Receivers(dut, lanes, case.get("trace", False))
    cocotb.start_soon(receivers.run())

    for name, value in case.get("registers", {}).items():
        await write_register(dut, REGISTERS[name], value)
    await write_register(dut, 0x00, 1)
    await First(RisingEdge(dut.done), Timer(case["max_words"] * CLOCK_NS, unit="ns"))

    result = {"words": receivers.words, "finished": int(dut.done.value) == 1}
    status = await read_register(dut, 0x01)
    result["status"] = status
    result["fail"] = bool(status & 0x4)
    result["flags"] = {name: bool(status >> bit & 1) for bit, name in enumerate(
        ["busy", "done", "fail", "timeout", "cal", "sweep", "relock", "lms", "final", "ratio_nominal"])}
    result["fail_step"] = status >> 12 & 7
    first = await read_register(dut, 0x07)
    final = await read_register(dut, 0x08)
    result["first_code"], result["first_length"] = first & 0x1F, first >> 8 & 0x3F
    result["final_code"], result["final_length"] = final & 0x1F, final >> 8 & 0x3F
    result["cal_flags_gain1"] = await read_register(dut, 0x0A) | await read_register(dut, 0x0B) << 16
    result["cal_flags_gain2"] = await read_register(dut, 0x0C) | await read_register(dut, 0x0D) << 16
    result["h1_rejected"] = await read_register(dut, 0x0E)
    result["ratio_fallback"] = await read_register(dut, 0x0F)
    result["final_errors"] = [await read_register(dut, 0x10 + lane) for lane in range(8)]
    result["h1"] = [await read_register(dut, 0x20 + index) for index in range(16)]
    result["h1_lane"] = [await read_register(dut, 0x30 + lane) for lane in range(8)]
    result["trim1"] = [to_signed16(await read_register(dut, 0x40 + index)) for index in range(32)]
    result["trim2"] = [to_signed16(await read_register(dut, 0x60 + index)) for index in range(32)]
    result["level11"] = [to_signed16(await read_register(dut, 0x80 + index)) for index in range(16)]
    result["level10"] = [to_signed16(await read_register(dut, 0x90 + index)) for index in range(16)]
    result["level10_gain1"] = [to_signed16(await read_register(dut, 0xA0 + index)) for index in range(16)]
    outputs = read_outputs(dut)
    result["codes"] = []
    for lane in range(8):
        codes = lane_codes(outputs, lane)
        result["codes"].append({"dqs": codes.dqs, "ref": codes.ref, "cal": codes.cal,
                                "gain2": codes.gain2, "force": codes.force})
    if receivers.trace is not None:
        result["trace"] = receivers.trace
    with open(case["result"], "w") as handle:
        json.dump(result, handle)
