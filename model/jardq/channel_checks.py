# =============================================================================
# channel_checks.py : ac and transient runs of the bare channel ladder
# =============================================================================
"""Loss, crosstalk, impedance, pulse and step of the ladder with 40 ohm ports."""

from pathlib import Path

import numpy as np

from . import spice
from .waveform import WRDATA_SETUP, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "bench" / "channel" / "channel.spice"


class ChannelCheckError(Exception):
    pass


PS = 1e-12
PERIOD = 4e-9                 # pulse response window
BINS = 400                    # .ac points, 250 MHz apart up to 100 GHz
RAMP = 25e-12 / 0.8           # 25 ps from 10 to 90 %
PULSE_AT, PULSE_WIDTH = 0.2e-9, 100e-12
STEP_AT = 0.2e-9

# Circuits A to E share one .ac run: victim loss, FEXT from each aggressor,
# and the victim's input impedance with its far end open and shorted.
AC_DECK = f"""* channel checks in ac
.include "{DECK}"
Vsa sa 0 dc 0 ac 1
Rsa sa va_in 40
Rta1 a1a_in 0 40
Rta2 a2a_in 0 40
Rla1 a1a_out 0 40
Rlv va_out 0 40
Rla2 a2a_out 0 40
Xa a1a_in va_in a2a_in a1a_out va_out a2a_out 0 channel_dq

Vsb sb 0 dc 0 ac 1
Rsb sb a1b_in 40
Rtbv vb_in 0 40
Rtb2 a2b_in 0 40
Rlb1 a1b_out 0 40
Rlbv vb_out 0 40
Rlb2 a2b_out 0 40
Xb a1b_in vb_in a2b_in a1b_out vb_out a2b_out 0 channel_dq

Vsc sc 0 dc 0 ac 1
Rsc sc a2c_in 40
Rtc1 a1c_in 0 40
Rtcv vc_in 0 40
Rlc1 a1c_out 0 40
Rlcv vc_out 0 40
Rlc2 a2c_out 0 40
Xc a1c_in vc_in a2c_in a1c_out vc_out a2c_out 0 channel_dq

Iopen 0 vd_in dc 0 ac 1
Rtd1 a1d_in 0 40
Rtd2 a2d_in 0 40
Rld1 a1d_out 0 40
Rld2 a2d_out 0 40
Xd a1d_in vd_in a2d_in a1d_out vd_out a2d_out 0 channel_dq

Ishort 0 ve_in dc 0 ac 1
Rte1 a1e_in 0 40
Rte2 a2e_in 0 40
Rle1 a1e_out 0 40
Rle2 a2e_out 0 40
Vshort ve_out 0 0
Xe a1e_in ve_in a2e_in a1e_out ve_out a2e_out 0 channel_dq
.control
{WRDATA_SETUP}
ac lin {BINS} {1 / PERIOD:.6e} {BINS / PERIOD:.6e}
wrdata ac.txt real(v(va_out)) imag(v(va_out)) real(v(vb_out)) imag(v(vb_out)) real(v(vc_out)) imag(v(vc_out)) real(v(vd_in)) imag(v(vd_in)) real(v(ve_in)) imag(v(ve_in))
ac lin 1 1 1
wrdata dc.txt real(v(va_out))
.endc
.end
"""

# The pulse drives circuit P; circuit S and the DQS pair take a step.
TRAN_DECK = f"""* channel checks in transient
.include "{DECK}"
Vp sp 0 pwl(0 0 {PULSE_AT - RAMP / 2:.6e} 0 {PULSE_AT + RAMP / 2:.6e} 1
+ {PULSE_AT + PULSE_WIDTH - RAMP / 2:.6e} 1 {PULSE_AT + PULSE_WIDTH + RAMP / 2:.6e} 0)
Rsp sp vp_in 40
Rtp1 a1p_in 0 40
Rtp2 a2p_in 0 40
Rlp1 a1p_out 0 40
Rlpv vp_out 0 40
Rlp2 a2p_out 0 40
Xp a1p_in vp_in a2p_in a1p_out vp_out a2p_out 0 channel_dq

Vs ss 0 pwl(0 0 {STEP_AT - RAMP / 2:.6e} 0 {STEP_AT + RAMP / 2:.6e} 1)
Rss ss vs_in 40
Rts1 a1s_in 0 40
Rts2 a2s_in 0 40
Rls1 a1s_out 0 40
Rlsv vs_out 0 40
Rls2 a2s_out 0 40
Xs a1s_in vs_in a2s_in a1s_out vs_out a2s_out 0 channel_dq

Vt st 0 pwl(0 0 {STEP_AT - RAMP / 2:.6e} 0 {STEP_AT + RAMP / 2:.6e} 1)
Vc sc 0 pwl(0 1 {STEP_AT - RAMP / 2:.6e} 1 {STEP_AT + RAMP / 2:.6e} 0)
Rst st t_in 40
Rsc sc c_in 40
Rlt t_out 0 40
Rlc c_out 0 40
Xq t_in c_in t_out c_out 0 channel_dqs
.control
{WRDATA_SETUP}
save vp_out vs_out t_out c_out
tran 0.5p {PERIOD:.6e} 0 0.5p
wrdata tran.txt vp_out vs_out t_out c_out
.endc
.end
"""


# =============================================================================
# Runs
# =============================================================================
def read_table(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not lines[0].split() or lines[0].split()[0] != "frequency":
        raise ChannelCheckError(f"{path} holds no ac table")
    return np.array([[float(word) for word in line.split()] for line in lines[1:]])


def run_ac(folder):
    """Victim gain, FEXT of each aggressor, open and short input impedance, and the DC gain."""
    folder = Path(folder)
    (folder / "ac.cir").write_text(AC_DECK)
    spice.run(folder / "ac.cir", folder)
    table = read_table(folder / "ac.txt")
    if table.shape != (BINS, 11):
        raise ChannelCheckError(f"{folder / 'ac.txt'} holds {table.shape}, not {BINS} rows of 11")
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    dc = read_table(folder / "dc.txt")
    return {"frequency": table[:, 0], "victim": 2 * pairs[:, 0], "fext_a1": 2 * pairs[:, 1],
            "fext_a2": 2 * pairs[:, 2], "open": pairs[:, 3], "short": pairs[:, 4], "dc": 2 * dc[0, 1]}


def run_tran(folder):
    folder = Path(folder)
    (folder / "tran.cir").write_text(TRAN_DECK)
    spice.run(folder / "tran.cir", folder)
    return read_wrdata(folder / "tran.txt", stop=PERIOD)


# =============================================================================
# Measurements
# =============================================================================
def at_frequency(ac, name, frequency):
    index = int(np.argmin(np.abs(ac["frequency"] - frequency)))
    if abs(ac["frequency"][index] - frequency) > 1e-6 * frequency:
        raise ChannelCheckError(f"no ac point at {frequency / 1e9:g} GHz")
    return ac[name][index]


def pulse_against_ac(ac, tran):
    """Peak of the pulse response expected from the ac run, and the worst gap to the transient, volts."""
    frequency = np.concatenate([[0.0], ac["frequency"]])
    gain = np.concatenate([[ac["dc"]], ac["victim"]]) / 2
    pulse = PULSE_WIDTH * np.sinc(frequency * PULSE_WIDTH) * np.sinc(frequency * RAMP) * \
        np.exp(-2j * np.pi * frequency * (PULSE_AT + PULSE_WIDTH / 2)) / PERIOD
    points = 2 * BINS
    expected = np.fft.irfft(points * pulse * gain, n=points)
    grid = np.arange(points) * PERIOD / points
    measured = np.interp(grid, tran["time"], tran["vp_out"])
    return expected.max(), np.abs(measured - expected)[grid < 3e-9].max()


def step_delays(ac, tran):
    """Times at which the DQ step and the DQS pair's step cross half way, seconds."""
    time = tran["time"]
    victim = crossings(time, tran["vs_out"], ac["dc"] / 4, +1)
    strobe = crossings(time, tran["t_out"] - tran["c_out"], 0.0, +1)
    if victim.size != 1 or strobe.size != 1:
        raise ChannelCheckError(f"{victim.size} DQ and {strobe.size} DQS step crossings, expected one each")
    return victim[0], strobe[0]
