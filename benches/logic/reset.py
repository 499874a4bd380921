"""Reset test of the logic top in Icarus."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from capstrobe import cosim


def unknown(signal):
    text = str(signal.value).lower()
    return any(bit in "xzuw-" for bit in text)


@cocotb.test()
async def reset_outputs(dut):
    outputs = cosim.top_outputs()
    print(f"[logic] reset test on {len(outputs)} outputs of {cosim.TOP}", flush=True)

    # Hold every input at a known level with the clocks running
    dut.reset_n.value = 1
    for name in ("gray", "late", "early", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    Clock(dut.clk_ref, 10, unit="ns").start()
    Clock(dut.clk_div, 9, unit="ns").start()
    Clock(dut.pclk, 20, unit="ns").start()
    await Timer(1, unit="ns")

    # Apply reset, then look during it and after its release
    dut.reset_n.value = 0
    seen = set()
    await Timer(100, unit="ns")
    seen.update(name for name in outputs if unknown(getattr(dut, name)))
    dut.reset_n.value = 1
    await Timer(200, unit="ns")
    seen.update(name for name in outputs if unknown(getattr(dut, name)))

    for name in sorted(seen):
        print(f"[logic]   unknown after reset: {name} = {getattr(dut, name).value}", flush=True)
    cosim.report({"name": "reset", "outputs": outputs, "unknown": sorted(seen)})
