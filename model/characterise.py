#!/usr/bin/env python3
"""Fit the kelrail Verilog-A model at one corner and run it beside the transistors.

signoff runs this once a corner with the header and netlist of that corner. The blocks bench
simulates the buffer from its blocks at nine common modes and drives the first stage's output and
the buffer's output at mid-supply; fit.py turns the results into a .model card. The locked
ac_loop case (CM VDD/2, 2 pF with 20 kOhm) then runs once on the transistors and once on the
model, each in a folder of its own that benches/loop_gain.py reads as signoff's post would, and the
command prints the model's UGF and its error against the transistors'.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import fit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_gain  # noqa: E402

TOP_CELL = ROOT / "cells" / "kelrail.spice"
AC_LOOP = ROOT / "benches" / "ac_loop.sp"
MODEL_FILE = "kelrail_model.spice"
FIGURE = re.compile(r"(?m)^(ugf_mhz|pm_deg) = (\S+)\s*$")
ERROR_LINE = re.compile(r"(?im)^\s*(error|fatal)\b")
SLOPE_TOLERANCE = 0.02
STEP_V = 0.01
STEP_TOLERANCE = 0.02


class BenchError(Exception):
    pass


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; signoff runs this command") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{os.environ['SIGNOFF_VDD']}'") from None
    for path in (header, netlist, folder):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    return header, netlist, folder, vdd


def run_ngspice(deck, text):
    """Write and run one deck in batch mode; its output and its messages go to two files beside it."""
    deck.write_text(text)
    log = deck.with_suffix(".log")
    messages = deck.with_suffix(".err")
    # two files, because ngspice's unbuffered notes can land inside a printed line
    with open(log, "w") as output, open(messages, "w") as notes:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=notes).returncode
    result = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice ended with status {status} on {deck.name} (see {messages})")
    if ERROR_LINE.search(result) or ERROR_LINE.search(messages.read_text(errors="replace")):
        raise BenchError(f"ngspice reported an error on {deck.name} (see {log} and {messages})")
    return result


def top_subcircuit():
    """The kelrail subcircuit of the top cell, without the includes of its blocks."""
    match = re.search(r"(?ims)^\.subckt kelrail\b.*?^\.ends\b.*?$", TOP_CELL.read_text())
    if not match:
        raise BenchError(f"{TOP_CELL} holds no kelrail subcircuit")
    return match[0] + "\n"


def subcircuit_lines(netlist, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?$(.*?)^\.ends\b", netlist)
    if not match:
        raise BenchError(f"the netlist holds no {name} subcircuit")
    return [line.split() for line in match[1].splitlines() if line.strip() and not line.startswith(("*", "+"))]


def folding_sources(netlist):
    """Device paths of the top folding source on the output side (drain NDN, source VDD) in summing."""
    paths = []
    for fields in subcircuit_lines(netlist, "summing"):
        if len(fields) >= 6 and fields[0].lower().startswith("x") and fields[1].upper() == "NDN" \
                and fields[3].upper() == "VDD" and "pfet" in fields[5]:
            paths.append(f"@m.xsum.{fields[0].lower()}.m{fields[5].lower()}[id]")
    if not paths:
        raise BenchError("no top folding source (drain NDN, source VDD) in summing")
    return paths


def blocks_deck(header, netlist, vdd, sources):
    cms = fit.common_modes(vdd)
    middle = cms.index(round(vdd / 2, 6))
    lines = [f"""* kelrail model characterisation: the blocks at one corner
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vbs vbs 0 {{vdd}}
ib vbs ibias 5u

* the buffer from its blocks, with the folding currents read through 0 V sources
* and the output stage on its own supply source
xbias ibias vdd 0 vbp vcp vcn vbn vref vabp vabn bias
xcore inp inn vdd 0 vbp vbn vref cndp cndn cpdp cpdn input_core
vndp ndp cndp 0
vndn ndn cndn 0
vpdp cpdp pdp 0
vpdn cpdn pdn 0
xsum vdd 0 ndp ndn pdp pdn vbp vcp vcn vabp vabn gp gn summing
vddo vdd vddo 0
xout vddo 0 gp gn ndn pdn out output_stage

* GP, GN and OUT are held at AC through 1 F, so each can be driven or shorted
* without moving the operating point
cxp gp xp 1
vxp xp 0 dc 0 ac 0
cxn gn xn 1
vxn xn 0 dc 0 ac 0
cod out od 1
vod od 0 dc 0 ac 0

* load of the agreement case
cl out 0 2p
rl out mid 20k
vmid mid 0 {{vdd/2}}

* input at CM with +0.5 at AC, INN tied to OUT at DC and driven with -0.5 at AC
vin src 0 dc {cms[middle]} ac 0.5
rin src inp 1k
lfb out inn 1e12
cin inn inj 1
vinj inj 0 dc 0 ac 0.5 180

* the gain select on its own in gain of two, where its capacitor bridges the upper half,
* 0.1 V across its divider, SENSE driven at AC with the input
xsel dsense dref vdd dinn vdd 0 gain_select
vdsense dsense 0 dc {{vdd/2+0.1}} ac 0
vdref dref 0 {{vdd/2}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* no source stepping or transient fallback, as in the gm deck
optran 1 1 0 0 0 0
"""]
    for index, cm in enumerate(cms):
        lines.append(f"""
* CM point {index}
alter vin dc = {cm}
op
set found = "$&out"
strcmp missing "$found" ""
if $missing eq 0
  echo "model_blocks: no operating point at CM {cm} V without source stepping or the transient fallback"
  quit
end
let out_{index} = v(out)
let vos_{index} = v(out)-v(inp)
let tails_{index} = i(vndp)+i(vndn)+i(vpdp)+i(vpdn)
print out_{index} vos_{index} tails_{index}""")
        if index == middle:
            lines.append(f"""
let gpq_mid = v(gp)
let gnq_mid = v(gn)
let iq_mid = -i(vdd)
let iqo_mid = i(vddo)
let vbias_mid = v(ibias)
let rdiv_mid = -0.1/i(vdsense)
let itop_mid = {' + '.join(sources)}
print gpq_mid gnq_mid iq_mid iqo_mid vbias_mid rdiv_mid itop_mid""")
        lines.append(f"""
* gm into GP and GN shorted, and the folding currents' gm at 1 MHz as the gm deck reads it
ac dec 1 10k 1meg
let gmx = real(-(i(vxp)+i(vxn))/(v(inp)-v(inn)))
let gpx = real(-i(vxp)/(v(inp)-v(inn)))
let gmf = real((i(vndn)-i(vndp)+i(vpdp)-i(vpdn))/(v(inp)-v(inn)))
let gmx_{index} = gmx[0]
let gpx_{index} = gpx[0]
let gmf_{index} = gmf[2]
print gmx_{index} gpx_{index} gmf_{index}
destroy all""")
    lines.append(f"""
* mid-supply sweeps: INN driven alone, as the loop bench drives it through SENSE, then GP,
* GN and OUT each driven alone; every node not driven is shorted at AC
alter vin dc = {cms[middle]}
alter vin ac = 0
alter vinj ac = 1
alter vdsense ac = 1
ac dec 10 1 1g
let ip = -i(vxp)/(v(inp)-v(inn))
let in = -i(vxn)/(v(inp)-v(inn))
let yin = -i(vinj)/v(inn)
let ysel = -i(vdsense)/v(dsense)
let msel = v(xsel.mid)/v(dsense)
wrdata input_drive.txt ip in yin ysel msel
destroy all
alter vinj ac = 0
alter vdsense ac = 0
alter vxp ac = 1
ac dec 10 1 1g
let ypp = -i(vxp)
let ynp = -i(vxn)
let yop = -i(vod)
wrdata gp_drive.txt ypp ynp yop
destroy all
alter vxp ac = 0
alter vxn ac = 1
ac dec 10 1 1g
let ypn = -i(vxp)
let ynn = -i(vxn)
let yon = -i(vod)
wrdata gn_drive.txt ypn ynn yon
destroy all
alter vxn ac = 0
alter vod ac = 1
ac dec 10 1 1g
let mp = i(vxp)
let mn = i(vxn)
let yoo = -i(vod)
wrdata out_drive.txt mp mn yoo
echo "model_blocks: done"
.endc
.end
""")
    return "".join(lines)


def model_wrapper(card_path):
    return f""".include {card_path}
.subckt kelrail INP SENSE OUT IBIAS VDD VSS GAIN2 REF
N1 INP SENSE OUT IBIAS VDD VSS GAIN2 REF kelrailm
.ends kelrail
"""


def loop_deck(header, cells):
    """benches/ac_loop.sp at CM VDD/2 with the given cells in place of the kit and cells/kelrail.spice."""
    text = AC_LOOP.read_text()
    title, rest = text.split("\n", 1)
    rest, count = re.subn(r"(?im)^\.(lib|include)\s.*\n", "", rest)
    if count != 2:
        raise BenchError(f"{AC_LOOP}: expected its .lib and .include lines, found {count} such lines")
    # the corner's vdd comes from the header, and a later .param would override it
    rest, count = re.subn(r"(?m)^\.param vdd=\S+ cmside=\S+ ", ".param cmside=0 ", rest)
    if count != 1:
        raise BenchError(f"{AC_LOOP}: no '.param vdd=... cmside=... ' line")
    return f"{title}\n.include {header}\n{cells}\n{rest}"


def loop_figures(folder, deck):
    """UGF and phase margin of an ac_loop run, from the two AC runs that it wrote into its folder."""
    try:
        lines = loop_gain.report("ac_loop", folder)
    except loop_gain.LoopError as error:
        raise BenchError(f"{deck} gave no UGF and phase margin: {error.args[0]}") from None
    found = dict(FIGURE.findall("\n".join(lines)))
    if set(found) != {"ugf_mhz", "pm_deg"}:
        raise BenchError(f"{deck} gave no UGF and phase margin")
    return float(found["ugf_mhz"]), float(found["pm_deg"])


def run_loop(folder, text, deck):
    """The ac_loop deck in a folder of its own, since its files have fixed names."""
    folder.mkdir(exist_ok=True)
    run_ngspice(folder / "ac_loop.sp", text)
    return loop_figures(folder, deck)


def slope_deck(header, card_path, cm, offset):
    """Open-loop output current of the model against SENSE, by a DC sweep and by AC at 10 Hz."""
    centre = cm + offset
    return f"""* kelrail model: AC gain against the slope of a DC sweep
.include {header}
{model_wrapper(card_path)}
vdd vdd 0 {{vdd}}
vbs vbs 0 {{vdd}}
ib vbs ibias 5u
vin inp 0 {cm}
vsn sense 0 dc {centre} ac 1
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
vhold out mid 0
vmid mid 0 {{vdd/2}}

.control
set num_threads=1
dc vsn {centre - 2e-6:.9f} {centre + 2e-6:.9f} 1e-6
let dc_slope = (i(vhold)[4]-i(vhold)[0])/(v(sense)[4]-v(sense)[0])
print dc_slope
ac lin 1 10 10
let ac_gain = real(i(vhold))
print ac_gain
.endc
.end
"""


def step_deck(header, card_path, cm):
    """A 10 mV step through the model in unity gain with a fine time step, to show its transient is stable."""
    return f"""* kelrail model: small step in unity gain
.include {header}
{model_wrapper(card_path)}
vdd vdd 0 {{vdd}}
vbs vbs 0 {{vdd}}
ib vbs ibias 5u
vin src 0 pwl(0 {cm} 100n {cm} 101n {cm + STEP_V})
rin src inp 1k
xdut inp sense out ibias vdd 0 gain2 ref kelrail
vgain2 gain2 0 0
eref ref 0 vdd 0 0.5
cl out 0 2p
rl out mid 20k
vmid mid 0 {{vdd/2}}
vfb out sense 0

.control
set num_threads=1
tran 0.1n 2u 0 0.1n
let moved = v(out)[length(time)-1]-v(out)[0]
print moved
.endc
.end
"""


def characterise():
    header, netlist_path, folder, vdd = environment()
    netlist = netlist_path.read_text()

    # block benches
    log = run_ngspice(folder / "model_blocks.sp", blocks_deck(header, netlist_path, vdd, folding_sources(netlist)))
    if "model_blocks: done" not in log:
        reasons = [line for line in log.splitlines() if line.startswith("model_blocks:")]
        raise BenchError(f"the blocks bench did not finish: {' '.join(reasons) or 'no reason given'}")
    values = fit.printed_values(log)
    sweeps = {name: fit.read_wrdata(folder / f"{name}_drive.txt") for name in ("input", "gp", "gn", "out")}
    card, quality = fit.parameters(vdd, values, sweeps)
    card_path = folder / MODEL_FILE
    card_path.write_text(f"* kelrail model parameters, fitted by model/characterise.py at corner "
                         f"{os.environ.get('SIGNOFF_CORNER', '?')}\n" + fit.model_card(card))

    # the model's AC gain must equal its DC slope, or OpenVAF dropped a derivative
    middle = fit.common_modes(vdd).index(round(vdd / 2, 6))
    slope = fit.printed_values(run_ngspice(folder / "model_slope.sp",
                                           slope_deck(header, card_path, card[f"cm{middle}"], card[f"vos{middle}"])))
    try:
        ratio = slope["ac_gain"] / slope["dc_slope"]
    except (KeyError, ZeroDivisionError):
        raise BenchError("the slope check printed no usable dc_slope and ac_gain") from None
    if abs(ratio - 1) > SLOPE_TOLERANCE:
        raise BenchError(f"the model's AC gain is {ratio:.4f} times its DC slope")

    # a latent unstable mode shows only in a transient
    moved = fit.printed_values(run_ngspice(folder / "model_step.sp", step_deck(header, card_path, card[f"cm{middle}"])))
    if "moved" not in moved or abs(moved["moved"] / STEP_V - 1) > STEP_TOLERANCE:
        raise BenchError(f"the model does not follow a {1e3 * STEP_V:g} mV step in unity gain: "
                         f"OUT moved {moved.get('moved', float('nan')):.4g} V")

    # the locked ac_loop case on both
    header, netlist_path, card_path = header.resolve(), netlist_path.resolve(), card_path.resolve()
    transistors = loop_deck(header, f".include {netlist_path}\n{top_subcircuit()}")
    ugf_transistors, pm_transistors = run_loop(folder / "loop_transistors", transistors, "the transistors' ac_loop")
    ugf_model, pm_model = run_loop(folder / "loop_model", loop_deck(header, model_wrapper(card_path)),
                                   "the model's ac_loop")
    error = 100 * abs(ugf_model - ugf_transistors) / ugf_transistors

    figures = {
        "ugf_mhz": ugf_model,
        "ugf_err_pct": error,
        "ugf_transistors_mhz": ugf_transistors,
        "pm_model_deg": pm_model,
        "pm_transistors_deg": pm_transistors,
        "gm_mid_us": 1e6 * card[f"gm{middle}"],
        "miller_gp_pf": 1e12 * card["ccp"],
        "miller_gn_pf": 1e12 * card["ccn"],
        "output_gm_ms": 1e3 * (card["gop"] + card["gon"]),
        "slew_vus": 1e-6 * card[f"is{middle}"] / (card["ccp"] + card["ccn"]),
        "iq_ua": 1e6 * card["iq"],
        "ac_dc_ratio": ratio,
    } | quality
    for name, number in figures.items():
        if not math.isfinite(number):
            raise BenchError(f"{name} is {number}")
        print(f"{name} = {number:.6g}")


def main():
    try:
        characterise()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
