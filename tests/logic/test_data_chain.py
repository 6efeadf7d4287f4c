import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from pecrel.recovery import PhaseRecovery, signed_levels

from streams import truth, wave_samples

TOPLEVEL = "data_chain"
SOURCES = ["rtl/prbs7_gen.sv", "rtl/tx_ser.sv", "rtl/rx_deser.sv", "rtl/rx_phase.sv", "rtl/rx_elastic.sv",
           "rtl/prbs7_chk.sv", "tests/logic/data_chain.sv"]

PRBS = 2
WORDS = 160


@cocotb.test()
async def test_serial_prbs7_through_receive_path(dut):
    Clock(dut.tx_clk, 4, unit="ns").start()
    Clock(dut.tx_word_clk, 16, unit="ns").start()
    Clock(dut.rx_clk, 4, unit="ns").start()
    dut.tx_mode.value = PRBS
    dut.demux_lo.value = 0
    dut.demux_mid.value = 0
    dut.demux_hi.value = 0
    dut.rst_n.value = 0
    await Timer(40, unit="ns")
    await FallingEdge(dut.tx_word_clk)
    dut.rst_n.value = 1

    # serial bits as the transmit mux sends them, b0 first
    sent = []
    for _ in range(4 * WORDS):
        await RisingEdge(dut.tx_clk)
        await Timer(1, unit="ns")
        value = int(dut.tx_b.value)
        sent.extend((value >> index) & 1 for index in range(4))
    sent = np.array(sent[64:], dtype=np.uint8)

    # the received wave at 2x, then the demux outputs a 250 MHz cycle at a time
    drift = 2e-4
    time, lo, mid, hi = wave_samples(sent, 0.37, drift, jitter=0.03, seed=8)
    cycles = len(lo) // 8
    dut.rst_n.value = 0
    await FallingEdge(dut.rx_clk)
    dut.rst_n.value = 1
    for cycle in range(cycles):
        window = slice(8 * cycle, 8 * cycle + 8)
        for name, decisions in (("demux_lo", lo), ("demux_mid", mid), ("demux_hi", hi)):
            getattr(dut, name).value = sum(int(bit) << index for index, bit in enumerate(decisions[window]))
        await FallingEdge(dut.rx_clk)
    for _ in range(8):
        await FallingEdge(dut.rx_clk)

    # the model on the same samples makes no error either
    used = cycles // 4 * 32
    bits, taken = PhaseRecovery(3).run(signed_levels(lo[:used], mid[:used], hi[:used]))
    model_errors = np.count_nonzero(bits != truth(sent, time[taken], 0.37, drift))
    checked = int(dut.words_checked.value)
    errors = int(dut.checker_errors.value)
    dut._log.info("%d words checked, %d errors, model %d errors in %d bits", checked, errors, model_errors, len(bits))
    assert model_errors == 0
    assert int(dut.checker_locked.value), "the checker never found PRBS7 in the received words"
    assert checked >= WORDS - 40, f"only {checked} words checked"
    assert errors == 0, f"{errors} errors through the receive path"
    assert int(dut.overlaps.value) == 0
