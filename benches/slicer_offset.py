#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# slicer_offset.py         StrongARM offset after trim over mismatch seeds
# ------------------------------------------------------------------------------
import argparse
import os
import re
import select
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wickfin import spice, trim  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
SEEDS        = list(range(101, 121))
WORKERS      = 2            # seeds run at once, one ngspice thread each

# The step map reads the output difference 30 ps after the clock edge, where it
# is still linear in the input; at the decision time it has saturated. Offsets
# are taken at both ends of the summer's output common-mode window.
COMMON_MODES = (0.47, 0.53)
DECISION_AT  = "97.5p"
EARLY_AT     = "57.5p"
TIME_STEP    = "0.5p"
MAXIMUM_STEP = "1p"
RETRY_STEP   = "0.25p"
RESOLUTION   = 0.05e-3
SPAN         = 0.2
CHECK_SHIFT  = 0.03
CHECK_FINS   = 1
FIN_PITCH    = 27e-9
DIFFUSION    = 34e-9        # gate pitch less gate length

DECK = """slicer offset testbench
.include header.spice
.include {cells}

vslicer  vdd_slicer  0  {{vdd}}
vclk     clk_src     0  pulse(0 {{vdd}} 20p 15p 15p 65p 160p)
rclk     clk_src     clk  50

vinp  srcp  0  {common}
vinn  srcn  0  {common}
rinp  srcp  inp  50
rinn  srcn  inn  50
cinp  inp   0  '3f*wscale'
cinn  inn   0  '3f*wscale'

vtrim6  trim6  0  0
vtrim5  trim5  0  0
vtrim4  trim4  0  0
vtrim3  trim3  0  0
vtrim2  trim2  0  0
vtrim1  trim1  0  0
vtrim0  trim0  0  0

xslicer  inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd_slicer 0  strongarm
xlatch   outn outp q qb vdd_slicer 0  sr_latch
coutp    outp  0  '0.15f*wscale'
coutn    outn  0  '0.15f*wscale'
cq       q     0  '6f*wscale'
cqb      qb    0  '6f*wscale'
.end
"""

CHECK_DECK = """delvtrand check
.include header.spice
vdrain   drain   0  {{vdd}}
vgate    gate    0  0
vshifted shifted 0  {{vdd}}
Nplain   drain   gate 0 0 nmos_lvt l=20n nfin={fins} nf=1 {junction}
Nmoved   shifted gate 0 0 nmos_lvt l=20n nfin={fins} nf=1 {junction} delvtrand={shift}
.control
dc vgate 0 0.7 0.5m
meas dc gate_plain when i(vdrain)=-1u
meas dc gate_moved when i(vshifted)=-1u
let shift_mv = (gate_moved - gate_plain)*1e3
echo "delvtrand_shift_mv = $&shift_mv"
quit
.endc
.end
"""


# ------------------------------------------------------------------------------
# Interactive ngspice
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode on one deck; every reply is checked like a batch log."""

    MARK = "@@ready"

    def __init__(self, folder, name, deck_text):
        self.folder = Path(folder)
        self.name = name
        (self.folder / f"{name}.sp").write_text(deck_text)
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1, errors="replace")
        self.stream = self.process.stdout.fileno()
        self.command("set num_threads=1")

    def command(self, text, timeout=120):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        reply = ""
        deadline = time.monotonic() + timeout
        while not re.search(rf"(?m)^{self.MARK}\s*$", reply):
            left = deadline - time.monotonic()
            ready, _, _ = select.select([self.stream], [], [], max(left, 0))
            chunk = os.read(self.stream, 65536).decode(errors="replace") if ready else None
            if not chunk:
                self.log.write(reply)
                self.process.kill()
                raise spice.SimulationError(f"{self.folder / self.name}: ngspice "
                                            + ("ended early" if chunk == "" else f"silent for {timeout} s"))
            reply += chunk
        reply = re.sub(rf"(?m)^{self.MARK}\s*$", "", reply)
        self.log.write(reply)
        spice.check_log(reply, 0, f"{self.folder / self.name}")
        return reply

    def close(self):
        if self.process.poll() is not None:
            self.log.close()
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            tail = b"".join(iter(lambda: os.read(self.stream, 65536), b"")).decode(errors="replace")
            code = self.process.wait(timeout=60)
        finally:
            if self.process.poll() is None:
                self.process.kill()
        self.log.write(tail)
        self.log.close()
        spice.check_log(tail, code, f"{self.folder / self.name}")


class Slicer:
    """Decisions and output differentials of one slicer at a code and a differential input."""

    def __init__(self, session, vdd, common=COMMON_MODES[0]):
        self.session = session
        self.vdd = vdd
        self.common = common
        self.decisions = {}
        self.runs = 0

    def _settings(self, code, differential):
        unsigned = code % 128
        lines = [f"alter vtrim{bit} dc = {self.vdd if unsigned >> bit & 1 else 0}" for bit in range(7)]
        lines += [f"alter vinp dc = {self.common + differential / 2:.9f}",
                  f"alter vinn dc = {self.common - differential / 2:.9f}"]
        return lines

    def _run(self, code, differential, stop):
        try:
            reply = self._transient(code, differential, stop, MAXIMUM_STEP)
        except spice.SimulationError as error:
            # A latch caught exactly at its balance point can stall the step control. That one
            # trial is run again with a quarter of the step, and fails for good if it stalls again.
            if "Timestep too small" not in str(error):
                raise
            self.session.command("destroy all")
            reply = self._transient(code, differential, stop, RETRY_STEP)
        found = re.search(r"^difference\s+(\S+)\s+(\S+)\s*$", reply, re.M)
        if not found:
            raise spice.SimulationError(f"{self.session.name}: no output difference printed")
        value, finish = float(found[1]), float(found[2])
        if abs(finish - seconds(stop)) > 1e-15:
            raise spice.SimulationError(f"{self.session.name}: transient stopped at {finish:.4g} s")
        return value

    def _transient(self, code, differential, stop, maximum_step):
        lines = self._settings(code, differential)
        lines += [f"tran {TIME_STEP} {stop} 0 {maximum_step}",
                  "let last = length(time) - 1",
                  "let difference = v(outp)[last] - v(outn)[last]",
                  "let finish = time[last]",
                  'echo "difference $&difference $&finish"',
                  "destroy all"]
        reply = self.session.command("\n".join(lines))
        self.runs += 1
        return reply

    def decide(self, code, differential=0.0):
        key = (code, round(differential, 12))
        if key not in self.decisions:
            self.decisions[key] = self._run(code, differential, DECISION_AT) > 0
        return self.decisions[key]

    def early(self, code, differential):
        return self._run(code, differential, EARLY_AT)

    def offset(self, code, low=-SPAN, high=SPAN):
        return trim.bisect(lambda value: self.decide(code, value), low, high, RESOLUTION, limit=2 * SPAN)

    def wires(self, scale):
        self.session.command(f"alterparam wscale = {scale}\nreset")
        self.decisions.clear()


def seconds(text):
    return float(text[:-1]) * 1e-12 if text.endswith("p") else float(text)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def junction(fins):
    """Junction terms of a one-finger device, one drain and one source region."""
    area = fins * FIN_PITCH * DIFFUSION
    perimeter = 2 * (fins * FIN_PITCH + DIFFUSION)
    return f"adej={area:.6g} asej={area:.6g} pdej={perimeter:.6g} psej={perimeter:.6g}"


def check_delvtrand(folder):
    """A threshold offset moves the gate voltage at 1 uA of a one-fin device by that offset."""
    deck = CHECK_DECK.format(fins=CHECK_FINS, shift=-CHECK_SHIFT, junction=junction(CHECK_FINS))
    found = spice.figures(spice.run(deck, folder, "delvtrand_check"))
    if "delvtrand_shift_mv" not in found:
        raise spice.SimulationError("delvtrand check printed no shift")
    shift = found["delvtrand_shift_mv"]
    if not 0.8 * CHECK_SHIFT * 1e3 < shift < 1.2 * CHECK_SHIFT * 1e3:
        raise spice.SimulationError(f"delvtrand of {-CHECK_SHIFT} V moved the threshold by {shift:.2f} mV")
    return shift


def step_map(slicer):
    """Threshold of every trim code, each found from the last by false position."""
    thresholds = [trim.crossing(lambda value: slicer.early(trim.LOWEST, value), 0.0, 1e-3, RESOLUTION / 2)]
    step = 2e-3
    for code in range(trim.LOWEST + 1, trim.HIGHEST + 1):
        guess = thresholds[-1] + step
        found = trim.crossing(lambda value: slicer.early(code, value), guess, 0.5e-3, RESOLUTION / 2)
        step = found - thresholds[-1]
        thresholds.append(found)
    return thresholds


def end_codes(slicer):
    """Thresholds of the lowest and the highest trim code only."""
    return [trim.crossing(lambda value: slicer.early(code, value), 0.0, 1e-3, RESOLUTION / 2)
            for code in (trim.LOWEST, trim.HIGHEST)]


def nominal(folder, cells, corner_scale, vdd, common):
    """Step map at doubled wires and the end codes at the corner's wires. The doubled wires
    give the larger step, and the offset seeds hold the trim at the corner's wires."""
    name = f"nominal_{round(common * 1e3)}mv"
    session = Session(folder, name, DECK.format(cells=cells, common=common))
    slicer = Slicer(session, vdd, common)
    try:
        table = {}
        for scale in dict.fromkeys([2.0, corner_scale]):
            slicer.wires(scale)
            table[scale] = step_map(slicer) if scale == 2.0 else end_codes(slicer)
    finally:
        session.close()
    return table, slicer.runs


def seed_run(folder, body, shifts, seed, cells_text, vdd):
    """Untrimmed offset, trim code and residual at each common mode, in one session."""
    cells = f"cells_seed{seed}.spice"
    (Path(folder) / cells).write_text(cells_text.replace(body, trim.with_offsets(body, shifts)))
    session = Session(folder, f"seed{seed}", DECK.format(cells=cells, common=COMMON_MODES[0]))
    results, runs = {}, 0
    try:
        for common in COMMON_MODES:
            slicer = Slicer(session, vdd, common)
            # The second end starts from the first end's offset; every bracket widens if it misses.
            if results:
                first = next(iter(results.values()))[0]
                untrimmed = slicer.offset(0, first - 4e-3, first + 4e-3)
            else:
                untrimmed = slicer.offset(0, -64e-3, 64e-3)
            residual = {}

            def distance(code):
                if code not in residual:
                    below = slicer.decide(code)
                    residual[code] = slicer.offset(code, -4e-3 if below else 0.0, 0.0 if below else 4e-3)
                return abs(residual[code])

            code = trim.calibrate(lambda trial: slicer.decide(trial), distance)
            results[common] = (untrimmed, code, residual[code])
            runs += slicer.runs
    finally:
        session.close()
    return results, runs


def end_name(common):
    return "cm_low" if common == min(COMMON_MODES) else "cm_high"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Slicer offset after trim over fixed mismatch seeds.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/run/slicer"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, while designing")
    parser.add_argument("--skip-map", action="store_true", help="no step map, while designing")
    parser.add_argument("--at", default="", help="changes such as wscale=2")
    args = parser.parse_args()

    try:
        changes = spice.parse_changes(args.at)
        params = spice.corner_params(args.corner, changes)
        vt_sigma = float(params["vt_sigma"])
        folder = spice.prepare(args.dir, args.corner, changes)
        cells_text = (folder / "cells.spice").read_text()
        body = trim.subcircuit(cells_text, "strongarm")
        found = trim.devices(body)
        seeds = SEEDS[:args.seeds]
        print(f"corner {args.corner}, vt_sigma {vt_sigma * 1e3:.1f} mV, {len(found)} devices, "
              f"seeds {' '.join(map(str, seeds))}", file=sys.stderr)

        shift = check_delvtrand(folder)
        print(f"delvtrand {-CHECK_SHIFT * 1e3:.0f} mV moves the threshold by {shift:.2f} mV", file=sys.stderr)

        # Seeds and step maps run side by side, each in an ngspice process of its own
        scale = float(params["wscale"])
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        try:
            if not args.skip_map:
                map_jobs = {common: pool.submit(nominal, folder, "cells.spice", scale, params["vdd"], common)
                            for common in COMMON_MODES}
            jobs = {seed: pool.submit(seed_run, folder, body, trim.offsets(found, vt_sigma, seed), seed,
                                      cells_text, params["vdd"]) for seed in seeds}

            worst_residual = dict.fromkeys(COMMON_MODES, 0.0)
            worst_untrimmed = 0.0
            for seed, job in jobs.items():
                results, runs = job.result()
                for common, (untrimmed, code, residual) in results.items():
                    print(f"seed {seed:4d}  cm {common:.2f} V  untrimmed {untrimmed * 1e3:8.3f} mV  "
                          f"code {code:4d}  residual {residual * 1e3:7.3f} mV", file=sys.stderr)
                    worst_residual[common] = max(worst_residual[common], abs(residual))
                    worst_untrimmed = max(worst_untrimmed, abs(untrimmed))
                print(f"seed {seed:4d}  runs {runs}", file=sys.stderr)
            if not args.skip_map:
                maps = {common: job.result() for common, job in map_jobs.items()}
        finally:
            pool.shutdown(wait=True, cancel_futures=True)

        figures = {"offset_mv": max(worst_residual.values()) * 1e3, "seeds": len(seeds),
                   "offset_untrimmed_max_mv": worst_untrimmed * 1e3, "vt_sigma_mv": vt_sigma * 1e3}
        for common, value in worst_residual.items():
            figures[f"offset_{end_name(common)}_mv"] = value * 1e3
        if not args.skip_map:
            ends = {}
            for common, (table, runs) in maps.items():
                for key, thresholds in table.items():
                    print(f"cm {common:.2f} V, wscale {key:g}: threshold at codes {trim.LOWEST}, "
                          f"{trim.HIGHEST}: {thresholds[0] * 1e3:.2f} {thresholds[-1] * 1e3:.2f} mV", file=sys.stderr)
                    if len(thresholds) > 2:
                        steps = [b - a for a, b in zip(thresholds, thresholds[1:])]
                        print(f"cm {common:.2f} V, wscale {key:g}: steps from code {trim.LOWEST}, mV: "
                              + " ".join(f"{value * 1e3:.2f}" for value in steps), file=sys.stderr)
                print(f"cm {common:.2f} V: step maps took {runs} runs", file=sys.stderr)
                ends[common] = {"trim_range_pos_mv": table[scale][-1] * 1e3,
                                "trim_range_neg_mv": table[scale][0] * 1e3,
                                "trim_step_max_w2_mv": trim.largest_step(table[2.0]) * 1e3}
                for key, value in ends[common].items():
                    figures[key.replace("_mv", f"_{end_name(common)}_mv")] = value

            # The narrower range and the larger step of the two ends
            figures["trim_range_pos_mv"] = min(end["trim_range_pos_mv"] for end in ends.values())
            figures["trim_range_neg_mv"] = max(end["trim_range_neg_mv"] for end in ends.values())
            figures["trim_step_max_w2_mv"] = max(end["trim_step_max_w2_mv"] for end in ends.values())
    except (spice.SimulationError, trim.TrimError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
