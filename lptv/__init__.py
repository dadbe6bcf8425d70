"""LPTV noise estimate of the mixer from frozen LO phases.

ngspice has no periodic noise analysis, so the noise bench freezes the LO
at 64 phases, theta_k = 2 pi k / 64, and runs a .noise and an .ac at each.
This package combines those runs into a labelled linear periodic
time-varying estimate, following "Generalized Linear Periodic Time-Varying
Analysis for Noise Reduction in an Active Mixer" (Lerdworatawee and
Namgoong), Section IV and the Appendix.

Input folder
------------
phase_00.csv to phase_63.csv, one file a phase. The phase index k is taken
from the file name and never from the order in which the files are given.
Each file is plain comma-separated text with this header line::

    source,kind,freq_hz,onoise_v2_per_hz,h_re,h_im

and one row for every source at every frequency of the IF grid:

source
    The noise source's name. Any text without a comma, '=', quote or
    leading or trailing space.
kind
    ``white``: flat up past the LO harmonics (switch and load thermal
    noise), added in mean square over phase.
    ``coherent``: flicker noise and band-limited noise (the rhigh gate
    resistors behind their coupling caps), whose signed transfer is
    averaged over phase before squaring.
    ``bounded``: a coherent source too small to need its transfer run,
    counted by its mean square over phase like a white one. That is
    never less than its coherent average, so the estimate can only
    read high by it.
    ``rf``: a source on the RF side (the 50 ohm source, M3's channel, the
    M3 gate resistor, the bias diode). Its rows are listed so that nothing
    is counted twice or dropped, but its density comes from rf.csv.
    ``commutation``: exactly one source, named ``tail``, whose h_re and
    h_im give the transfer from a unit current injected at the tail node
    to the differential IF. Its onoise column is not used.
freq_hz
    The IF frequency in Hz.
onoise_v2_per_hz
    The source's output noise density at the differential IF at this
    phase, in V^2/Hz, from the .noise run.
h_re, h_im
    The complex transfer in ohm (V/A) from a unit current across the
    source to the differential IF at this phase, from the .ac run. Only
    the coherent and commutation rules read it; the noise bench writes
    0 on white, bounded and rf rows.

rf.csv has the header line::

    source,freq_hz,tail_a2_per_hz,is_source

and, for every ``rf`` source of the phase files, one row at each frequency
of the IF grid, one at f_LO (2.44 GHz) and one at 3 f_LO. tail_a2_per_hz is
the source's tail-current density in A^2/Hz from the run of the
transconductor alone, and is_source is 1 on every row of the 50 ohm source
and 0 elsewhere.

Every file must hold the same sources with the same kind, and every grid
must agree with phase_00's within a relative 1e-6. A missing or extra
phase, a duplicated row, a missing row, a differing grid, a NaN or
infinite number, a negative density, an unknown kind or a line that does
not parse raises LptvInputError, naming the file and the line.

Rules
-----
At each IF frequency f, with H_s(k, f) the transfer and S_s(k, f) the
output density of source s at phase k:

- white and bounded: mean over k of S_s(k, f).
- coherent: | mean over k of H_s / |H_s| sqrt(S_s) |^2, where a zero
  transfer adds nothing.
- rf: with the harmonic transfers of the commutation,
  P_n(f) = (1/64) sum over k of H_tail(k, f) exp(-j n theta_k),
  |P_0|^2 S(f) + (|P_1|^2 + |P_-1|^2) S(f_LO) + (|P_3|^2 + |P_-3|^2) S(3 f_LO),
  with S the source's tail-current density from rf.csv.

Harmonics above the third are left out of the rf rule. For an ideal
square-wave commutator and a flat source density this counts 10/9 of the
source's share through P_1 and P_-1, where all odd harmonics would count
pi^2/8, so a noiseless mixer reads 0.46 dB instead of 0.91 dB.

The DSB noise figure at 100 kHz divides the total by the 50 ohm source's
density through P_1 and P_-1 alone. The output noise is the square root of
the total density integrated by the trapezoidal rule from 10 kHz to 1 MHz.

``python3 -m lptv FOLDER`` prints nf_dsb_db, out_noise_uv and the
contributors at 100 kHz, each under a comment line that labels it as an
estimate.
"""

from lptv.estimate import (
    BAND,
    SPOT_FREQUENCY,
    Estimate,
    coherent_density,
    estimate,
    harmonic_transfer,
    report,
    rf_density,
    white_density,
)
from lptv.reader import (
    GRID_TOLERANCE,
    KINDS,
    LO_FREQUENCY,
    PHASE_COUNT,
    LptvInputError,
    PhaseData,
    RfData,
    read_folder,
    read_phases,
    read_rf,
)

__all__ = [
    "BAND",
    "GRID_TOLERANCE",
    "KINDS",
    "LO_FREQUENCY",
    "PHASE_COUNT",
    "SPOT_FREQUENCY",
    "Estimate",
    "LptvInputError",
    "PhaseData",
    "RfData",
    "coherent_density",
    "estimate",
    "harmonic_transfer",
    "read_folder",
    "read_phases",
    "read_rf",
    "report",
    "rf_density",
    "white_density",
]
