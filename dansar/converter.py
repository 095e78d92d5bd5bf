"""The whole converter in one ngspice session: trim frames, plate steps and conversions."""

from __future__ import annotations

import math
import os
from pathlib import Path
from typing import Optional, Sequence

from dansar import measure
from dansar.sequencer import SWITCH_CYCLE, select_of
from dansar.session import Session, SessionError

PERIOD = 625e-9
HALF = 312.5e-9
CONVERSION_CYCLES = 16
RESULT_CYCLE = 12
LONGEST_TRIM_FRAME = 7
SETTLE = 2e-6
# cal_out is read this long after the decision edge, past the bridges' delays and edges
READ_DELAY = 30e-9
# the plates are read this long before the comparator's strobe starts
BEFORE_STROBE = 1e-9
# below this the ci bias sits in its zero-current state (running: 0.24 to 0.41 V over the corners)
VB_RUNNING = 0.1
SAVED = ["v(cal_out)", "v(xdut.comp_en)", "v(xdut.xcomp.strobe)", "v(xdut.topmp)", "v(xdut.topmn)", "v(xdut.vb)"]
SAVED += [f"v(code{i})" for i in range(9, -1, -1)]


def deck(header: str, netlist: str, root: Path, vdd: float, vref: float) -> str:
    """The session's deck. Pins are plain DC sources, so that alter can change them."""
    pins = [f"trim{i}" for i in range(24, -1, -1)]
    pins += ["cal_en", "cal_bit2", "cal_bit1", "cal_bit0", "cal_dir"]
    pins += [f"cal_count{i}" for i in range(6, -1, -1)]
    codes = [f"code{i}" for i in range(9, -1, -1)]
    lines = [
        "DANSAR trim and DC conversion session",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'ci_dac.spice'}",
        f".include {root / 'spice' / 'dansar.spice'}",
        '.model dansar_sequencer d_cosim simulation="ivlng" sim_args=["./dansar_cosim.vvp"] delay=1n',
        "",
        "* XSPICE would cut trtol to 1 for the whole circuit, which triples the time steps at",
        "* every clock edge; the bridges' events are breakpoints anyway. At the default reltol",
        "* the ci-cell nodes jump by 0.45 V when their discharge ends, so it is 1e-4.",
        ".options xtrtol=7 klu reltol=1e-4",
        "",
        "* supplies, reference and input through their source impedances",
        "vddq vdda_s 0 {vdd}",
        "rdda vdda_s vdda 1",
        "vddd vddd 0 {vdd}",
        "vrefs vrefs 0 {vref}",
        "rref vrefs vref 1k",
        "vinps vinps 0 dc 0.5",
        "vinns vinns 0 dc 0.5",
        "rinp vinps vinp 1k",
        "rinn vinns vinn 1k",
        "vclk clks 0 pulse(0 {vdd} 0 1n 1n 311.5n 625n)",
        "rclk clks clk 50",
        "",
        "* logic pins",
        "vrst_n rst_n 0 dc 0",
    ]
    lines += [f"v{pin} {pin} 0 dc 0" for pin in pins]
    lines += [
        "",
        "xdut vinp vinn vref vdda 0 vddd 0 clk rst_n",
        "+ " + " ".join(pins),
        "+ " + " ".join(codes) + " valid cal_out dansar",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Converter:
    """Drives the converter deck through trim frames and conversions.

    Trim frames run back to back: each decision edge starts the next frame, whose
    cal_count is set while it samples. A new bit or direction restarts the frame.
    """

    def __init__(self, workdir: Path, header: str, netlist: str, root: Path,
                 vdd: float, vref: float, timeout_s: float = 900.0, needs_bias: bool = False):
        self.vdd = vdd
        self.vref = vref
        self.needs_bias = needs_bias
        self.started = False
        self.counts = [0, 0, 0, 0, 0]
        self.frames: list[str] = []
        self.frame: Optional[tuple[int, int]] = None
        self.frame_start = 0.0
        self.counts_taken = True
        image = root / "build" / "rtl" / "dansar_cosim.vvp"
        if not image.is_file():
            raise SessionError(f"missing {image}: build the sequencer first (make rtl)")
        link = workdir / "dansar_cosim.vvp"
        if link.exists() or link.is_symlink():
            link.unlink()
        link.symlink_to(image.resolve())
        (workdir / "converter.sp").write_text(deck(header, netlist, root, vdd, vref))
        self.session = Session(workdir, log=workdir / "session.log", timeout_s=timeout_s)
        self.session.command("source converter.sp")

    def close(self) -> None:
        self.session.close()

    # transient control
    def run_until(self, when: float, condition: Optional[str] = None) -> float:
        stops = [f"stop when time > {when:.12g}"]
        if condition:
            stops.append(f"stop when {condition}")
        if self.started:
            self.session.command("delete all", *stops, "resume")
        else:
            # delete all drops save requests too, and without one the transient keeps every
            # node of the circuit, several GB over a trim run
            self.session.command("delete all", "save " + " ".join(SAVED), *stops,
                                 "tran 10n 20m 0 50n")
            self.started = True
        return self.session.now()

    def now(self) -> float:
        return self.session.now() if self.started else 0.0

    def set_pin(self, pin: str, high: bool) -> None:
        self.session.command(f"alter v{pin} dc={self.vdd if high else 0.0}")

    def set_word(self, prefix: str, value: int, width: int) -> None:
        for bit in range(width):
            self.set_pin(f"{prefix}{bit}", bool((value >> bit) & 1))

    def write(self, counts: Sequence[int]) -> None:
        """Sets the five trim counts, bit 5 first, as signed 5-bit pin fields.

        The sequencer takes them at the start of a frame, so the next frame that
        starts after a new bit or direction is set uses them.
        """
        for index, count in enumerate(counts):
            if not -16 <= count <= 15:
                raise ValueError(f"count {count} of bit {5 + index} does not fit the pins")
            field = count & 0x1F
            for bit in range(5):
                self.set_pin(f"trim{5 * index + bit}", bool((field >> bit) & 1))
        self.counts = list(counts)
        self.counts_taken = False

    def set_input(self, vdiff: float) -> None:
        self.session.command(f"alter vinps dc={0.5 + vdiff / 2:.9g}",
                             f"alter vinns dc={0.5 - vdiff / 2:.9g}")

    def _next_edge(self) -> float:
        """Starts the sequencer if needed; returns the next rising edge, where a restart lands."""
        if not self.started:
            # the sequencer's registers are unknown until a reset is seen, and the bias
            # settles meanwhile
            self.run_until(SETTLE)

            # A stopped bias fires no cell, so a trim search would run to the end of cal_count.
            # Conversions with every count at 0 do not need it.
            if self.needs_bias:
                vb = self.session.last("v(xdut.vb)")
                if not vb > VB_RUNNING:
                    raise SessionError(f"ci bias stopped: vb = {vb:.3g} V after {SETTLE * 1e6:g} us")
            self.set_pin("rst_n", True)
        return math.ceil((self.now() + 20e-9) / PERIOD) * PERIOD

    # trim frames
    def trim_frame(self, bit: Optional[int], direction: int, half_counts: int,
                   plates: bool = False) -> tuple[int, Optional[float]]:
        """One trim measurement; returns cal_out and, if asked, the plate step in volts."""
        if not -64 <= half_counts <= 63:
            raise ValueError(f"cal_count {half_counts} out of range")
        select = select_of(bit)
        self.set_word("cal_count", half_counts & 0x7F, 7)
        if self.frame != (select, direction):
            # cal_en, cal_bit or cal_dir changed: the sequencer restarts the frame at the next edge
            self.set_pin("cal_en", True)
            self.set_word("cal_bit", select, 3)
            self.set_pin("cal_dir", bool(direction))
            self.frame_start = self._next_edge()
        elif not self.counts_taken:
            # the running frame took the trim pins before they changed, so it is let run out
            self._finish_frame(self.frame_start)
        self.frame = (select, direction)
        self.counts_taken = True
        start = self.frame_start

        decision, cycle, strobe_rise = self._finish_frame(start)
        step = None
        if plates:
            before = start + SWITCH_CYCLE * PERIOD - 5e-9
            after = self.strobe_time(start + cycle * PERIOD + HALF) - BEFORE_STROBE
            step = self._plates_at(after) - self._plates_at(before)
        self.frames.append(f"{bit} {direction} {half_counts} {decision} {strobe_rise:.9g}")
        return decision, step

    def _finish_frame(self, start: float) -> tuple[int, int, float]:
        """Runs the frame that started at `start` to its decision edge, which starts the next.

        Returns the decision, the strobe cycle and the time comp_en rose.
        """
        if self.now() < start + 100e-9:
            # after a restart comp_en may still be high from a conversion before cycle 0
            self.run_until(start + 100e-9)
        strobe_rise = self.run_until(start + LONGEST_TRIM_FRAME * PERIOD,
                                     f"v(xdut.comp_en) > {self.vdd / 2:.6g}")
        cycle = round((strobe_rise - start) / PERIOD)
        if strobe_rise >= start + LONGEST_TRIM_FRAME * PERIOD - 1e-9 or cycle < SWITCH_CYCLE:
            raise SessionError(f"no strobe in the trim frame starting at {start:.9g} s")
        decision_edge = start + (cycle + 1) * PERIOD
        self.run_until(decision_edge + READ_DELAY)
        self.frame_start = decision_edge
        return int(self.session.last("v(cal_out)") > self.vdd / 2), cycle, strobe_rise

    def strobe_time(self, falling_edge: float) -> float:
        """When the comparator's strobe rises through mid-supply after a falling clock edge."""
        output = self.session.command(
            f"meas tran dansar_strobe when v(xdut.xcomp.strobe)={self.vdd / 2:.6g} rise=1 "
            f"from={falling_edge:.12g}",
            "echo @@dansar-value@@ $&dansar_strobe")
        for line in output:
            if line.startswith("@@dansar-value@@"):
                try:
                    when = float(line.split()[1])
                except (IndexError, ValueError):
                    break
                if falling_edge < when < falling_edge + HALF:
                    return when
                break
        raise SessionError(f"no strobe after the falling edge at {falling_edge:.9g} s")

    def _plates_at(self, when: float) -> float:
        return self.session.at("v(xdut.topmp)", when) - self.session.at("v(xdut.topmn)", when)

    def measure(self, bit: Optional[int], direction: int, half_counts: int) -> int:
        return self.trim_frame(bit, direction, half_counts)[0]

    # conversions
    def convert(self, inputs: Sequence[float]) -> tuple[list[int], float]:
        """Converts DC inputs back to back; returns the codes and the array attenuation."""
        self.set_pin("cal_en", False)
        self.frame = None
        self.set_input(inputs[0])
        start = self._next_edge()
        codes = []
        gain = math.nan
        for index, vdiff in enumerate(inputs):
            first = start + index * CONVERSION_CYCLES * PERIOD
            if index == 0:
                self.run_until(first + 3 * PERIOD - 5e-9)
                # MSB trial: the DAC sits at mid-scale, so the plates show -a * vdiff
                plates = self.session.last("v(xdut.topmp)") - self.session.last("v(xdut.topmn)")
                gain = -plates / vdiff
            self.run_until(first + RESULT_CYCLE * PERIOD + 200e-9)
            code = 0
            for bit in range(10):
                if self.session.last(f"v(code{bit})") > self.vdd / 2:
                    code |= 1 << bit
            codes.append(code)
            if index + 1 < len(inputs):
                self.set_input(inputs[index + 1])
        return codes, gain


def from_signoff(root: Path, timeout_s: float = 900.0, needs_bias: bool = False) -> Converter:
    """A converter session set up from the variables that a signoff command bench gets."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SessionError(f"not run by signoff: {', '.join(missing)} unset")
    return Converter(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                     os.environ["SIGNOFF_NETLIST"], root, float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_VREF"]), timeout_s, needs_bias)


def dc_inputs(vref: float) -> tuple[list[int], list[float]]:
    """The centres of codes 64 + 128k."""
    codes = [64 + 128 * k for k in range(8)]
    return codes, [measure.code_centre(code, vref) for code in codes]
