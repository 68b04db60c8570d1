"""cocotb test that sets the model's parameters from a JSON file, runs it and waits for the record."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer

# one clock edge per time step; the model keeps its own time in dt
CLOCK_PS = 2


@cocotb.test()
async def run(dut):
    with open(os.environ["MODEL_PARAMETERS"]) as handle:
        parameters = json.load(handle)
    for name, value in parameters.items():
        if not hasattr(dut, name):
            raise ValueError(f"the model has no parameter {name}")
        getattr(dut, name).value = int(value) if name == "steps" else float(value)

    dut.start.value = 0
    Clock(dut.clk, CLOCK_PS, unit="ps").start()
    await Timer(10 * CLOCK_PS, unit="ps")
    for name, value in parameters.items():
        if abs(float(getattr(dut, name).value) - float(value)) > 1e-12 * abs(float(value)):
            raise ValueError(f"{name} reads back as {getattr(dut, name).value}, not {value}")

    dut.start.value = 1
    limit = ClockCycles(dut.clk, int(parameters["steps"]) + 10)
    finished = await First(RisingEdge(dut.done), limit)
    assert finished is not limit and int(dut.done.value) == 1, "the model did not finish its steps"
