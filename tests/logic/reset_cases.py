import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import harness

RESET_CYCLES = 4
AFTER_RELEASE_CYCLES = 200
FB_HALF_PERIOD_FS = 2_083_333


def output_ports(top):
    """Output names of the top module, from its port list."""
    text = Path(top).read_text()
    ports = re.findall(r"^\s*output\s+(?:logic|wire|reg)?\s*(?:\[[^\]]+\])?\s*(\w+)", text, flags=re.MULTILINE)
    if not ports:
        raise ValueError(f"{top}: no output ports found")
    return ports


def unknown_bits(handle):
    return sum(character in "xXzZuUwW-" for character in str(handle.value))


async def run_fb(dut):
    while True:
        dut.fb.value = 1
        await Timer(FB_HALF_PERIOD_FS, "fs")
        dut.fb.value = 0
        await Timer(FB_HALF_PERIOD_FS, "fs")


async def scenario(dut, ports, fb_running):
    for name in ("wide", "vctrl_high", "vctrl_low", "duty_i", "duty_q", "psel", "penable", "pwrite",
                 "paddr", "pwdata", "fb"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    fb = cocotb.start_soon(run_fb(dut)) if fb_running else None

    # Outputs are read settled in both phases of clk, so mon_clk is seen while clk is high. The
    # clock gate's latch takes its reset enable while clk is low, so reading starts at the first fall.
    unknown = dict.fromkeys(ports, 0)

    async def settled():
        await ReadOnly()
        for name in ports:
            unknown[name] = max(unknown[name], unknown_bits(getattr(dut, name)))

    await FallingEdge(dut.clk)
    for cycle in range(RESET_CYCLES + AFTER_RELEASE_CYCLES):
        if cycle == RESET_CYCLES:
            dut.rst_n.value = 1
        await settled()
        await RisingEdge(dut.clk)
        await settled()
        await FallingEdge(dut.clk)
    if fb is not None:
        fb.cancel()
    return unknown


@cocotb.test()
async def reset_outputs(dut):
    ports = output_ports(os.environ["RESET_TOP"])
    Clock(dut.clk, harness.CLK_PERIOD_FS, "fs", period_high=harness.CLK_PERIOD_FS // 2 + 1).start()
    # One scenario a simulation, so each starts from power-up with every flop unknown
    fb_running = os.environ["RESET_FB"] == "running"
    unknown = await scenario(dut, ports, fb_running)
    results = [dict(case=f"reset_fb_{os.environ['RESET_FB']}", passed=not any(unknown.values()),
                    notes=[f"{name}: {count} unknown bits" for name, count in unknown.items() if count],
                    figures=dict(unknown_outputs=sum(unknown.values()), ports=len(ports)))]
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(dict(complete=True, cases=results), indent=1))
