Parameter groups
================

1 Design
--------

A fitted card is a BSIM4 card (ngspice LEVEL 54, VERSION 4.5) for one device
and one length bin. The fit runs in seven stages, and each stage frees one or
more groups of parameters while all other values stay at the results of the
earlier stages. A group holds the parameters that act on the curves of its
stage and on little else, which keeps a later stage from undoing an earlier
one.

The grouping follows section II of "A Covariance Matrix Adaptation
Evolutionary Strategy Parameter Extractor for BSIM-CMG", which divides the
BSIM-CMG parameters into I-V, gds and C-V sets and fits them in three stages.
The BSIM4 parameters of the iv, gds and cv groups take those three roles, and
stages 1, 2 and 3 follow the three stages of the paper. The paper has no
leakage, junction or temperature parameters, and the gidl, junction, junction
current and temperature groups are additions, as are stages 1b, 3b, 3c and 4. Two placements
differ from the paper. DSUB and ETA0 are gds parameters in BSIM-CMG, but in
BSIM4 they shift the threshold voltage with drain bias, which Id-Vg at 0.05 V
and 1.8 V shows directly, and they stay in the iv group. TOXP is a C-V
parameter in BSIM-CMG, while TOXE of BSIM4 belongs to stage 1 for the reason
given below. The losses differ as well. The current below threshold is judged
by its log10 error, and stage 2 keeps the terms of stage 1 (section 4).

The stages run in the order of the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 46 28

   * - Stage
     - Frees
     - Loss terms
     - Temperatures
   * - 1
     - iv, gds, gidl
     - Id above threshold, gm, Id below threshold
     - 27 °C
   * - 1b
     - gidl
     - Id below threshold
     - 27 °C
   * - 2
     - gds except PDIBLCB
     - Id above threshold, gm, Id below threshold, log(gds)
     - 27 °C
   * - 3
     - cv
     - Cgg and Cgd
     - 27 °C
   * - 3b
     - junction
     - Cdd
     - 27 °C
   * - 3c
     - junction current
     - Bulk current
     - -40, -10, 27, 60, 85 and 125 °C
   * - 4
     - temperature
     - Ratios
     - -40, -10, 27, 60, 85 and 125 °C

Id-Vg is fitted at Vds 0.05 V and 1.8 V and at 0, 0.2 and 0.9 V reverse body
bias, and Id-Vd at zero body bias and Vgs 0.6, 0.9, 1.2, 1.5 and 1.8 V. Both
sweep 0 V to 1.95 V in 25 mV steps. Cgg and Cgd are taken by AC at 1 MHz over
Vgs -1.95 V to 1.95 V at Vds 0.05 V and 1.8 V, and Cdd at Vgs 0 V over
Vds 0.1 V to 1.9 V, both in 0.1 V steps. The bulk current is read with the
drain junction forward biased from 0 V to 0.7 V in 25 mV steps (Ib-Vd,
section 8). Id-Vg at Vds 0.9 V and at 0.45 V
reverse body bias, Id-Vd at Vgs 1.05 V and 1.65 V, and every curve at 100 °C
are held out and never fitted.

The loss of a stage is the sum of its terms, which the table below defines.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Term
     - Definition
   * - Id above threshold
     - Mean squared percentage error (MSPE) of Id on the Id-Vg and Id-Vd
       points above threshold.
   * - gm
     - MSPE of gm, by central differences, on the Id-Vg points above
       threshold.
   * - Id below threshold
     - Mean squared log10 error of Id on the Id-Vg and Id-Vd points below
       threshold.
   * - log(gds)
     - MSPE of log(gds), the percentage error of the logarithm as the
       reference paper judges it, with gds by central differences in amperes
       per volt, on the Id-Vd points above threshold.
   * - Cgg and Cgd
     - MSPE of Cgg and Cgd at every point.
   * - Cdd
     - MSPE of Cdd at every point.
   * - Bulk current
     - Mean squared log10 error of the bulk current on the Ib-Vd points where
       the kit's current is 1 pA or more.
   * - Ratios
     - MSPE of Id(T)/Id(27 °C) plus MSPE of Cdd(T)/Cdd(27 °C), over every
       fitting temperature other than 27 °C.

The threshold of an Id-Vg curve is the gate voltage at which the kit's current
is 100 nA x W/L. An Id-Vd point takes the threshold interpolated linearly in
Vds between the Id-Vg curves at 0.05 V and 1.8 V. Points where the kit's
current is 1 pA or less are left out of the Id terms, and ratio points where
either of the two kit currents is 1 pA or less are left out of the ratios.

A parameter starts from the value an earlier stage left, and otherwise from
its ngspice BSIM4 4.5 default (the default n and default p columns of the
tables). The one exception is AGIDL, whose default lies below its range, so
its search starts at the lower bound (section 5). The kit's own models are only
simulated to give the target curves. Their model files are never read, and
none of their values is used as a start.

Where BSIM4 computes a default from other parameters (CGSO, CGDO and CF), the
start is the value BSIM4 computes from the default TOXE of 3 nm and the default
XJ of 150 nm, with EPSROX 3.9 and the ε0 of 8.85418e-12 F/m that BSIM4 uses::

   COXE        = EPSROX * eps0 / TOXE
               = 3.9 * 8.85418e-12 / 3e-9               = 11.51e-3 F/m2
   CGSO = CGDO = 0.6 * XJ * COXE
               = 0.6 * 150e-9 * 11.51e-3                = 1.036e-9 F/m
   CF          = 2 * EPSROX * eps0 / pi * ln(1 + 400e-9 / TOXE)
               = 21.98e-12 * ln(134.3) = 21.98e-12 * 4.900 = 107.7e-12 F/m

BSIM4 uses the XJ form because DLC is not given (with a positive DLC it would
take DLC * COXE - CGSL). Since the card always writes CGSO, CGDO and CF, BSIM4
does not recompute them from the TOXE that stage 1 fits, and the stage 3 start
stays the value above. CGBO is computed in the same way as 2 * DWC * COXE,
which is zero at the default DWC.

Note that the K1 and K2 defaults of the table (0.53 and -0.0186) are the values
BSIM4 takes when only one of the two is given. With neither given, BSIM4
derives them from NDEP, NSUB, XT and VBM, which gives K1 = 0.382 and
K2 = -0.0663 at the default doping. The card gives both, and the start is
therefore 0.53 and -0.0186.

Stages 3 and 3b do not see a drain current. The cv and junction groups must
therefore leave I-V unchanged, and they do, because BSIM4 reads them only in
the charge, overlap and junction capacitance equations once DWJ is fixed
(section 6). Stage 3c does not see a drain current either, and the junction
current group leaves it unchanged within BSIM4's fixed junction saturation
current of 1e-14 A (section 8). Stage 4 sees only ratios to 27 °C, and the temperature
group must leave the 27 °C curves unchanged. It does, because each temperature
term is multiplied by T/TNOM - 1 or by T - TNOM, and TNOM is ngspice's nominal
27 °C (the card does not set it).

TOXE is a gate capacitance parameter by name, yet it belongs to stage 1. It
sets COXE, and COXE enters the drain current in three places: the velocity
saturation term Weff * VSAT * COXE of Vdsat, the subthreshold factor n, and
the effective vertical field (Vgsteff + 2 Vth) / TOXE of the mobility. TOXP and
TOXM default to the card's TOXE, and the inversion charge and K1ox follow it as
well, as does the GIDL field of section 5. A TOXE fitted to C-V alone would
move all the currents of stage 1. TOXE also scales the intrinsic gate
capacitance, so stage 1 fits Cgg at Vds 0.05 V together with the currents
and frees the C-V group for it, and stage 3 works with the TOXE that stage 1
chose.

Each bin is fitted at one length, and at one length some parameters act only
in a fixed combination. The data then fix the combination and not its
members, which end anywhere along a line of equal loss and may rest on a bound
with no loss in fit. The combinations are:

* VOFF and VOFFL, through VOFF + VOFFL / Leff.
* KT1 and KT1L, through KT1 + KT1L / Leff.
* VTH0 and LPE0, through VTH0 + K1 * (sqrt(1 + LPE0 / Leff) - 1) * sqrt(Phi).
* ETA0, ETAB and DSUB, because DSUB scales the DIBL shift that ETA0 and ETAB
  set.
* PDIBLC1, PDIBLC2 and DROUT, which act only through
  thetaRout = PDIBLC1 * f(DROUT * Leff) + PDIBLC2.
* CGSO, CGDO and CF, which act only through CGSO + CF and CGDO + CF.

2 Model selectors
-----------------

The selectors below are fixed on all cards and are not fitted. They are chosen
for playback of digital cells, where each transistor should add as few nodes
as possible and only drain current and charge matter.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Selector
     - Value
     - Reason
   * - LEVEL, VERSION
     - 54, 4.5
     - BSIM4 in ngspice, with the BSIM4.5.0 code. The defaults, clamps and
       parameter checks quoted in this document are those of that code.
   * - MOBMOD
     - 0
     - Mobility falls with the field (Vgsteff + 2 Vth) / TOXE through UA, UB
       and UC, the form with the fewest parameters. The UA and UC defaults of
       the tables hold for MOBMOD 0 only (ngspice defaults UA to 1e-15 under
       MOBMOD 2 and UC to -0.0465 under MOBMOD 1).
   * - CAPMOD
     - 2
     - The charge-thickness model, BSIM4's default. One smooth charge
       expression covers accumulation, depletion and inversion, and the
       inversion charge centroid lowers Cgg below COXE at full gate drive.
       Continuous capacitances keep transient runs of the cells converging.
   * - RDSMOD
     - 0
     - The source and drain resistance is part of the drain current equation
       (RDSW, PRWG, PRWB), and no internal source and drain nodes are added to
       the transistors of a cell.
   * - IGCMOD, IGBMOD
     - 0, 0
     - No gate tunnelling current. No sweep measures gate current, and in a
       1.8 V device it is far below the drain currents that set delay. The
       tunnelling parameters are not read.
   * - RBODYMOD
     - 0
     - The body connects directly to the bulk terminal, without the substrate
       resistor network and its extra nodes. Sweeps and cells drive the bulk
       from a rail.
   * - TEMPMOD
     - 0
     - UA1, UB1, UC1, AT and PRT add to their base parameters in proportion to
       T/TNOM - 1, in the units of the base parameters. The ngspice defaults in
       the temperature table are given in this form and are valid starts.
   * - GEOMOD
     - 0
     - Source and drain are isolated. The instances give AD, AS, PD and PS,
       so BSIM4 computes no area or perimeter of its own (section 7).

Selectors that the card does not write keep their ngspice defaults, for
example PERMOD 1, DIOMOD 1, XPART 0 and TRNQSMOD 0.

Two parameters are written with fixed values on every card. DWJ is 0, for the
reason given in section 6. RSH is 0, so that NRD and NRS on an instance add no
series resistance beyond the RDSW that stage 1 fits.

3 I-V group
-----------

The iv group sets the drain current below and above threshold: threshold
voltage and its short-channel and body terms, subthreshold swing, mobility,
series resistance, velocity saturation and bulk charge. It is freed in stage 1
only, together with the gds and gidl groups, on the Id-Vg and Id-Vd curves of
section 1. The reasons below use L = 0.15 µm and the deepest body bias of the
sweeps (0.9 V).

Id-Vg is fitted at three body biases because two leave the split between K1
and K2 free. A first extraction of nfet_01v8 at 0 V and 0.9 V only fitted
every curve within 0.9 %, but it missed the held-out curve at 0.45 V by 24 %,
with K1 at 0.155 and K2 at 0.098. With 0.2 V added, the fit gave K1 0.52 and
K2 -0.048, and the 0.45 V curve came within 3.3 % above threshold at 27 °C
after stage 1.

The table gives the defaults, the bounds and the reasons of the iv group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - VTH0 (V)
     - 0.7
     - -0.7
     - 0.2 to 1.1
     - -1.3 to -0.2
     - Long-channel threshold at zero body bias, the first term of the
       current. Each range keeps the sign of its polarity and spans low- to
       high-threshold 1.8 V devices with margin, the p range reaching the
       high-threshold pfet.
   * - K1 (V^0.5)
     - 0.53
     - 0.53
     - 0.1 to 1.5
     - 0.1 to 1.5
     - First-order body effect, seen on Id-Vg under reverse body bias.
       K1 = sqrt(2 q εsi NDEP) / COXE is about 0.16 for 1e17 cm^-3 under 3 nm
       and about 1.3 for 1e18 cm^-3 under 8 nm. The range holds these dopings
       for any oxide of the TOXE range.
   * - K2
     - -0.0186
     - -0.0186
     - -0.3 to 0.3
     - -0.3 to 0.3
     - Second-order body effect of non-uniform doping. The bound moves Vth by
       at most 0.27 V at 0.9 V body bias, well past any plausible value.
   * - LPE0 (m)
     - 174e-9
     - 174e-9
     - 0 to 500e-9
     - 0 to 500e-9
     - Lateral halo doping, which raises Vth at short length. Zero is no halo
       (BSIM4 stops below -Leff). At the upper bound the factor
       sqrt(1 + LPE0 / Leff) reaches 2.1.
   * - DVT0
     - 2.2
     - 2.2
     - 0 to 20
     - 0 to 20
     - Amplitude of the short-channel Vth roll-off. BSIM4 warns on negative
       values. The upper bound is nine times the default.
   * - DVT1
     - 0.53
     - 0.53
     - 0.05 to 3
     - 0.05 to 3
     - Decay of the roll-off with Leff / lt. BSIM4 stops on negative values,
       and the positive lower bound allows log scaling. The upper bound is
       about six times the default.
   * - DVT2 (1/V)
     - -0.032
     - -0.032
     - -0.2 to 0.2
     - -0.2 to 0.2
     - Body bias dependence of the roll-off. The bound keeps
       1 + DVT2 * Vbseff between 0.82 and 1.18, far above the 0.5 where BSIM4
       switches to a smoothing function.
   * - DSUB
     - 0.56
     - 0.56
     - 0.05 to 3
     - 0.05 to 3
     - Length decay of the DIBL threshold shift, seen between Id-Vg at 0.05 V
       and 1.8 V drain. BSIM4 stops on negative values. The range is that of
       DVT1.
   * - ETA0
     - 0.08
     - 0.08
     - 0 to 1
     - 0 to 1
     - DIBL coefficient of the threshold voltage. BSIM4 warns on negative
       values. An ETA0 of 1 is far stronger DIBL than any 1.8 V device shows.
   * - ETAB (1/V)
     - -0.07
     - -0.07
     - -0.5 to 0.1
     - -0.5 to 0.1
     - Body bias dependence of DIBL. At 0.9 V body bias ETA0 + ETAB * Vbseff
       can grow by up to 0.45 and fall by at most 0.09, and BSIM4 smooths the
       sum where it approaches zero.
   * - CDSC (F/m²)
     - 240e-6
     - 240e-6
     - 0 to 0.01
     - 0 to 0.01
     - Source and drain to channel coupling in the subthreshold swing. BSIM4
       warns on negative values. The upper bound is close to COXE at 3 nm
       (11.5e-3 F/m²).
   * - CDSCD (F/Vm²)
     - 0
     - 0
     - 0 to 0.02
     - 0 to 0.02
     - Drain bias dependence of that coupling. BSIM4 warns on negative
       values, and zero is the default and no drain dependence. At 1.8 V
       drain the upper bound adds 36e-3 F/m², about three times COXE at 3 nm.
   * - CIT (F/m²)
     - 0
     - 0
     - -1e-3 to 0.01
     - -1e-3 to 0.01
     - Interface trap capacitance in the swing. The small negative margin, a
       tenth of COXE, lets the search trim a swing that NFACTOR overshoots.
       The upper bound is that of CDSC.
   * - NFACTOR
     - 1
     - 1
     - 0.1 to 5
     - 0.1 to 5
     - Weight of the depletion capacitance in the swing. BSIM4 warns on
       negative values, and the positive lower bound allows log scaling. The
       range covers swings from near 60 mV/decade to several times that.
   * - VOFF (V)
     - -0.08
     - -0.08
     - -0.4 to 0.1
     - -0.4 to 0.1
     - Offset of the weak to strong inversion transition, which sets the
       current at zero gate bias. The range holds the default and the usual
       values with margin.
   * - VOFFL (Vm)
     - 0
     - 0
     - -20e-9 to 20e-9
     - -20e-9 to 20e-9
     - Length term of VOFF. At Leff 0.15 µm the bound is ±0.13 V, about half
       the width of the VOFF range. It acts exactly like VOFF at one length
       (section 1).
   * - TOXE (m)
     - 3e-9
     - 3e-9
     - 2e-9 to 8e-9
     - 2e-9 to 8e-9
     - Electrical oxide thickness, which sets COXE in the drain current
       (section 1). The bounds are those of the 1.8 V oxide class. A 1.8 V
       gate oxide is about 3 to 4.5 nm thick electrically. At 2 nm, 1.8 V
       would put 9 MV/cm across the oxide, and 8 nm is well above any 1.8 V
       oxide. The 5 V oxide class (nfet_g5v0d10v5 and pfet_g5v0d10v5) is
       bounded at 8e-9 to 16e-9, because a 5 V gate rating needs about
       10 nm at a field of 5 MV/cm, and a trial fit of the 5 V nfet's gate
       charge sat on 8 nm with 25 % rms error.
   * - LINT (m)
     - 0
     - 0
     - -20e-9 to 40e-9
     - -20e-9 to 40e-9
     - Channel length offset per side, Leff = L - 2 * LINT. The range keeps
       Leff between 0.07 µm and 0.19 µm, away from the Leff <= 0 at which
       BSIM4 stops.
   * - U0 (m²/Vs)
     - 0.067
     - 0.025
     - 5e-3 to 0.1
     - 2e-3 to 0.05
     - Low-field mobility. Electrons span 50 to 1000 cm²/Vs and holes 20 to
       500 cm²/Vs, both above any inversion layer mobility. The upper bounds
       stay far below 1, above which BSIM4 reads U0 in cm²/Vs.
   * - UA (m/V)
     - 1e-9
     - 1e-9
     - -2e-9 to 5e-9
     - -2e-9 to 5e-9
     - First-order field reduction of mobility. The field reaches about
       7.7e8 V/m at 3 nm, where the upper bound alone reduces mobility about
       fivefold. UA may go negative because it trades off against UB, and
       BSIM4 smooths the denominator below 0.2.
   * - UB (m²/V²)
     - 100e-21
     - 100e-21
     - 0 to 5e-18
     - 0 to 5e-18
     - Second-order field reduction. A non-negative UB always reduces
       mobility, and the upper bound alone reduces it about fourfold at
       7.7e8 V/m.
   * - UC (m/V²)
     - -46.5e-12
     - -46.5e-12
     - -200e-12 to 200e-12
     - -200e-12 to 200e-12
     - Body bias term of UA (UA + UC * Vbseff under MOBMOD 0). At 0.9 V the
       bound moves UA by ±180e-12, a fifth of the UA default.
   * - RDSW (Ω·µm)
     - 200
     - 200
     - 0 to 2000
     - 0 to 2000
     - Source and drain resistance per width, inside the current equation
       under RDSMOD 0. BSIM4 sets negative values to zero. The upper bound is
       ten times the default, about 3 kΩ at W 0.65 µm.
   * - PRWG (1/V)
     - 1
     - 1
     - 0 to 3
     - 0 to 3
     - Gate bias reduction of RDSW through 1 / (1 + PRWG * Vgsteff). BSIM4
       sets negative values to zero. At the upper bound the resistance falls
       to a fifth at full gate drive.
   * - PRWB (1/V^0.5)
     - 0
     - 0
     - -0.5 to 0.5
     - -0.5 to 0.5
     - Body bias term of RDSW, multiplied by sqrt(Phi - Vbs) - sqrt(Phi),
       which is at most 0.4 V^0.5 here. The bound adds at most ±0.2 to the
       factor 1 / (1 + PRWG * Vgsteff), and BSIM4 smooths the sum to keep the
       resistance positive.
   * - VSAT (m/s)
     - 80e3
     - 80e3
     - 30e3 to 300e3
     - 30e3 to 300e3
     - Saturation velocity, which sets Vdsat and the saturation current at
       short length. Silicon saturates near 100e3 m/s for electrons and
       80e3 m/s for holes, and the range extends about three times either
       way. The lower bound also limits AT (section 10).
   * - A0
     - 1
     - 1
     - 0 to 5
     - 0 to 5
     - Length term of the bulk charge factor Abulk. Zero removes it, and 5 is
       a bulk charge effect far beyond the default.
   * - AGS (1/V)
     - 0
     - 0
     - 0 to 2
     - 0 to 2
     - Gate bias dependence of Abulk. Zero is the default and the off end,
       and negative values would raise Abulk with gate bias, the wrong sign.
   * - A1 (1/V)
     - 0
     - 0
     - 0 to 2
     - 0 to 2
     - First non-saturation factor, which raises Lambda from A2 toward one
       with gate drive. Zero is the default and leaves Lambda at A2.
   * - A2
     - 1
     - 1
     - 0.1 to 1
     - 0.1 to 1
     - Second non-saturation factor. BSIM4 sets values below 0.01 to 0.01 and
       values above 1 to 1, with A1 set to 0. The upper bound is that limit.
   * - KETA (1/V)
     - -0.047
     - -0.047
     - -0.3 to 0.1
     - -0.3 to 0.1
     - Body bias term of Abulk through 1 / (1 + KETA * Vbseff). The
       denominator stays between 0.91 and 1.27 at 0.9 V body bias, above the
       0.1 where BSIM4 switches to a smoothing function.

4 Output conductance group
--------------------------

The gds group sets the output conductance in saturation: channel-length
modulation, DIBL of the output resistance, the substrate-current body effect
and the smoothing of Vdseff at Vdsat. BSIM4 reads all of it in the drain
current equation. It is freed in stage 1 with the iv and gidl groups and again
in stage 2, which starts from its stage 1 values and adds log(gds) to the
stage 1 terms.

Stage 2 keeps the stage 1 terms because DELTA and the DIBL terms move Id-Vg as
well. When stage 2 fitted only Id-Vd and log(gds), a first run moved DELTA from
0.050 to 0.022 and PDIBLC1 to 0, which put Id-Vg of nfet_01v8 at Vds 0.05 V off
by up to 24 % although no stage 2 curve showed it. A later run, whose log(gds)
term was still the squared difference of ln(gds), 100 times the weight of its
percentage error, moved Id-Vd of pfet_01v8_hvt near threshold from 4.2 % to
10.1 % at 27 C, and the term has been the percentage error since.

The table gives the defaults, the bounds and the reasons of the gds group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - PCLM
     - 1.3
     - 1.3
     - 0.01 to 5
     - 0.01 to 5
     - Channel-length modulation, the main output conductance term. BSIM4
       stops on PCLM <= 0, and the positive lower bound allows log scaling.
       The upper bound is about four times the default.
   * - PDIBLC1
     - 0.39
     - 0.39
     - 0 to 1
     - 0 to 1
     - Length-dependent part of the DIBL output resistance. BSIM4 warns on
       negative values. The upper bound is 2.5 times the default.
   * - PDIBLC2
     - 8.6e-3
     - 8.6e-3
     - 10e-6 to 0.05
     - 10e-6 to 0.05
     - Length-independent part of the DIBL output resistance. The positive
       lower bound keeps the DIBL term present (BSIM4 warns on negative
       values) and allows log scaling. The upper bound is six times the
       default.
   * - PDIBLCB (1/V)
     - 0
     - 0
     - -0.5 to 0.5
     - -0.5 to 0.5
     - Body bias term of the DIBL Early voltage through
       1 / (1 + PDIBLCB * Vbseff). The factor stays between 0.69 and 1.82 at
       0.9 V body bias, above the 0.1 where BSIM4 switches to a smoothing
       function.
   * - DROUT
     - 0.56
     - 0.56
     - 0.05 to 3
     - 0.05 to 3
     - Length decay of PDIBLC1. BSIM4 stops on negative values. The range is
       that of DVT1 and DSUB.
   * - PVAG
     - 0
     - 0
     - -1 to 10
     - -1 to 10
     - Gate bias dependence of the Early voltages through
       1 + PVAG * Vgsteff / EsatL. BSIM4 smooths the factor below 0.1, and 10
       raises the output resistance strongly at full gate drive.
   * - PSCBE1 (V/m)
     - 424e6
     - 424e6
     - 10e6 to 10e9
     - 10e6 to 10e9
     - Exponent of the substrate-current body effect. With
       litl = sqrt(3 * XJ * TOXE) = 37 nm at the default TOXE, PSCBE1 * litl
       spans 0.37 V to 370 V, from a strong effect at 1.8 V to none.
   * - PSCBE2 (m/V)
     - 10e-6
     - 10e-6
     - 1e-12 to 1e-3
     - 1e-12 to 1e-3
     - Prefactor of the same effect, with an Early voltage proportional to
       Leff / PSCBE2. BSIM4 warns on values <= 0 and drops the term. The
       nine decades are searched on a log scale.
   * - DELTA (V)
     - 0.01
     - 0.01
     - 1e-3 to 0.1
     - 1e-3 to 0.1
     - Smoothing of Vdseff at Vdsat, which shapes gds at the knee. BSIM4 stops
       on negative values. The range extends ten times either way of the
       default.

Note that all Id-Vd curves are at zero body bias, where PDIBLCB has no effect.
Stage 1 sees it only on Id-Vg at 1.8 V drain under 0.2 V and 0.9 V reverse
body bias. Stage 2 refines the output conductance of Id-Vd, where PDIBLCB
cannot act, and keeps it at its stage 1 value.

5 Gate-induced drain leakage group
----------------------------------

The gidl group sets the gate-induced drain leakage (GIDL), a band-to-band
current from drain to bulk in the gate-drain overlap at high drain to gate
voltage. BSIM4 4.5 computes it as::

   Igidl = AGIDL * Weffcj * E * exp(-BGIDL / E) * Vdb^3 / (CGIDL + Vdb^3)
   E     = (Vds - Vgse - EGIDL) / (3 * TOXE)

with Vgse the gate voltage after poly depletion. The current is zero where E,
AGIDL, BGIDL or CGIDL is not positive, or where the drain junction is forward
biased. Weffcj is the drawn width, since DWJ is fixed at 0 (section 6).

The kit's pfet_01v8_hvt has GIDL that sets its off-state current at high drain
bias. With ngspice's default gmin of 1e-12 S, it drew 3.3 pA at Vgs 0 V,
Vds -1.8 V and 27 °C, which is 1.81 pA of gmin current in the drain junction
and 1.50 pA of GIDL, against 1.8 pA from a card without GIDL. The decks now set
gmin to 1e-15 S, and the kit then draws 1.52 pA there, nearly all of it GIDL.

The group is freed in stage 1 with the iv and gds groups, and again alone in
stage 1b, which starts from its stage 1 values and fits the mean squared log10
error of Id below threshold on Id-Vg and Id-Vd at 27 °C. The off-state points
at high drain bias are few, and they carry little weight in the stage 1 loss.
Later stages keep the values of stage 1b.

The table gives the defaults, the bounds and the reasons of the gidl group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - AGIDL (1/Ω)
     - 0
     - 0
     - 100e-15 to 0.1
     - 100e-15 to 0.1
     - Prefactor of the current. The default 0 switches GIDL off and lies
       below the log-scaled range, so the search starts at the lower bound.
       At the default BGIDL, EGIDL and TOXE, the range gives 1e-20 A to
       1e-8 A at W 1 µm, Vgs 0 V and Vds 1.8 V. A smaller BGIDL or EGIDL
       raises the current by many decades.
   * - BGIDL (V/m)
     - 2.3e9
     - 2.3e9
     - 100e6 to 10e9
     - 100e6 to 10e9
     - Field scale of the exponential. BSIM4 switches GIDL off where BGIDL is
       not positive. The range runs from a twenty-third of the default to
       4.3 times it, on a log scale.
   * - CGIDL (V³)
     - 0.5
     - 0.5
     - 0.01 to 10e3
     - 0.01 to 10e3
     - Body bias term Vdb^3 / (CGIDL + Vdb^3). BSIM4 switches GIDL off where
       CGIDL is not positive. At Vdb 1.8 V the factor is 0.998 at the lower
       bound and 580e-6 at the upper bound.
   * - EGIDL (V)
     - 0.8
     - 0.8
     - 0 to 2
     - 0 to 2
     - Band-bending offset subtracted from Vds - Vgse. At 0 the whole
       drain-gate voltage drives the current. At 2 V, above the 1.8 V supply,
       E is negative at every bias of the I-V sweeps and GIDL is off.

6 Gate capacitance group
------------------------

The cv group sets the intrinsic gate charge under CAPMOD 2 and the overlap and
fringing capacitances. It is freed in stage 3 on Cgg and Cgd over a gate sweep
from accumulation to strong inversion. The iv, gds and gidl values are fixed
by then, and BSIM4 reads the group only in the charge and overlap equations,
because DWJ is fixed (note below). At the start the overlap of each side is
(CGSO + CF) * WeffCV, which is 0.74 fF for the nfet.

The table gives the defaults, the bounds and the reasons of the cv group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - CGSO (F/m)
     - 1.04e-9
     - 1.04e-9
     - 10e-12 to 2e-9
     - 10e-12 to 2e-9
     - Gate-source overlap per width, start computed (section 1). As an
       overlap length CGSO / COXE the range is 0.9 nm to 174 nm at 3 nm
       oxide. BSIM4 sets negative values to zero, and the positive lower
       bound allows log scaling.
   * - CGDO (F/m)
     - 1.04e-9
     - 1.04e-9
     - 10e-12 to 2e-9
     - 10e-12 to 2e-9
     - Gate-drain overlap per width, with the start and bounds of CGSO. It
       sets most of Cgd in saturation.
   * - CGBO (F/m)
     - 0
     - 0
     - 0 to 100e-12
     - 0 to 100e-12
     - Gate-bulk overlap per unit LeffCV, start computed as 2 * DWC * COXE.
       BSIM4 sets negative values to zero. The upper bound is already
       0.015 fF at 0.15 µm.
   * - CGSL (F/m)
     - 0
     - 0
     - 0 to 1e-9
     - 0 to 1e-9
     - Bias-dependent overlap of the source extension, read under CAPMOD 1 and
       2. Zero is no such overlap, and the upper bound is about the start of
       CGSO.
   * - CGDL (F/m)
     - 0
     - 0
     - 0 to 1e-9
     - 0 to 1e-9
     - Bias-dependent overlap of the drain extension, with the bounds of
       CGSL.
   * - CKAPPAS (V)
     - 0.6
     - 0.6
     - 0.02 to 2
     - 0.02 to 2
     - Voltage scale of the CGSL overlap, a divisor inside
       sqrt(1 - 4 * V / CKAPPAS) with V the smoothed negative part of Vgs.
       BSIM4 raises values below 0.02 to 0.02, and the upper bound is about
       three times the default.
   * - CKAPPAD (V)
     - 0.6
     - 0.6
     - 0.02 to 2
     - 0.02 to 2
     - Voltage scale of the CGDL overlap, with the bounds of CKAPPAS.
   * - CF (F/m)
     - 108e-12
     - 108e-12
     - 0 to 500e-12
     - 0 to 500e-12
     - Outer fringing capacitance per width, start computed (section 1).
       BSIM4 adds it to CGSO and CGDO. Zero is no fringe, and the upper bound
       is 4.6 times the start.
   * - CLC (m)
     - 100e-9
     - 100e-9
     - 1e-9 to 1e-6
     - 1e-9 to 1e-6
     - Short-channel term of the C-V bulk charge factor,
       1 + (CLC / LeffCV)^CLE. BSIM4 stops on negative values. The range runs
       two decades below and one above the default, on a log scale.
   * - CLE
     - 0.6
     - 0.6
     - 0.01 to 2
     - 0.01 to 2
     - Exponent of that term. The range holds the default with margin, and a
       positive exponent makes the term fall as LeffCV grows.
   * - DLC (m)
     - 0
     - 0
     - -30e-9 to 50e-9
     - -30e-9 to 50e-9
     - C-V length offset, LeffCV = L - 2 * DLC, from 0.05 µm to 0.21 µm, away
       from the LeffCV <= 0 at which BSIM4 stops. The start is the default 0,
       not the fitted LINT.
   * - DWC (m)
     - 0
     - 0
     - -50e-9 to 50e-9
     - -50e-9 to 50e-9
     - C-V width offset, WeffCV = W - 2 * DWC, which moves WeffCV by
       ±0.1 µm. It leaves Weffcj at the drawn width (note below).
   * - NOFF
     - 1
     - 1
     - 0.1 to 4
     - 0.1 to 4
     - Subthreshold factor of the C-V Vgsteff, read under CAPMOD 1 and 2.
       BSIM4 warns below 0.1, and the upper bound is four times the default.
   * - VOFFCV (V)
     - 0
     - 0
     - -0.5 to 0.5
     - -0.5 to 0.5
     - Offset of the C-V Vgsteff, read under CAPMOD 1 and 2. BSIM4 warns below
       -0.5, and the range is symmetric about the default.
   * - ACDE (m/V)
     - 1
     - 1
     - 0.2 to 2
     - 0.2 to 2
     - Field coefficient of the charge centroid, read under CAPMOD 2 only.
       BSIM4 scales it by (NDEP / 2e16)^-0.25, which is 0.586 at the default
       NDEP, and warns when the scaled value leaves 0.1 to 1.6. The range
       scales to 0.117 to 1.17, inside that span.
   * - MOIN
     - 15
     - 15
     - 5 to 25
     - 5 to 25
     - Coefficient of the gate-bias dependent surface potential, read under
       CAPMOD 2 only, as a divisor MOIN * Vtm * K1ox^2. The range is the span
       outside which BSIM4 warns.

VFBCV is not fitted. BSIM4 reads it only under CAPMOD 0, where it replaces
the flat band voltage of the charge equations. Under CAPMOD 2, BSIM4 uses
VFBZB, which it computes from VTH0, K1, the short-channel terms and KT1.

CKAPPAS acts only where CGSL is non-zero, and CKAPPAD only where CGDL is
non-zero. If the search leaves CGSL or CGDL at zero, the matching CKAPPA has
no effect and stays at whatever value the search leaves.

DWJ is fixed at 0 on every card, because BSIM4 sets DWJ to DWC when the card
does not give DWJ. Weffcj = W - 2 * DWJ divides RDSW under RDSMOD 0
(Rds0 = RDSW / (Weffcj in µm)^WR with WR 1), scales the GIDL current of
section 5 and sets the gate-edge junction of section 7. Stage 1 fits RDSW
while DWC is still at its default 0. Without DWJ on the card, a DWC of ±50 nm
in stage 3 would change Weffcj by ±15 % at W 0.65 µm and the series resistance
with it, and the drain current of the final card would move although no
stage 3 curve shows it. With DWJ at 0, Weffcj stays the drawn width and DWC
moves WeffCV alone.

7 Junction group
----------------

The junction group sets the gate-edge sidewall junction of source and drain.
It is freed in stage 3b on Cdd at Vgs 0 V over the drain sweep.

Every candidate instance carries the instance values of the published card's
subcircuit: nf 1, AD, AS, PD and PS 0, NRD and NRS 0, and SA, SB and SD 0. The
fitted Cdd and the published card therefore see the same junction. The drain
area is zero. Under PERMOD 1, PD includes the gate edge, and BSIM4 takes the
perimeter of the other sidewall as PD - Weffcj, which is negative here. Under
reverse bias BSIM4 adds a junction part only where its zero-bias capacitance
is positive, so the other sidewall drops out and Cdd holds three parts:

* the overlap (CGDO + CF) * WeffCV and the CGDL term, fixed by stage 3,
* the intrinsic drain charge at Vgs 0 V,
* the gate-edge sidewall CJSWGD * Weffcj, which this group fits.

The drain sweep starts at 0.1 V, because at exactly zero drain bias BSIM4 adds
the zero-bias parts with their signs. There the other sidewall subtracts
CJSWD * Weffcj, which is 0.325 fF for the nfet at the default CJSWD of
500e-12 F/m, a step that the kit's subcircuit does not show.

The card gives only the source-side names. BSIM4 copies CJSWGS, MJSWGS and
PBSWGS to CJSWGD, MJSWGD and PBSWGD when those are not given, and the fitted
source values therefore also set the drain junction that Cdd sees. The group
has no effect on the drain current.

The table gives the defaults, the bounds and the reasons of the junction
group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - CJSWGS (F/m)
     - 500e-12
     - 500e-12
     - 1e-12 to 2e-9
     - 1e-12 to 2e-9
     - Zero-bias gate-edge sidewall capacitance per width. The range runs from
       negligible to 2 fF/µm, four times the default. The positive lower bound
       allows log scaling.
   * - MJSWGS
     - 0.33
     - 0.33
     - 0.01 to 0.9
     - 0.01 to 0.9
     - Grading coefficient, 1/3 for a graded and 1/2 for an abrupt junction.
       The junction charge divides by 1 - MJSWGS, and the upper bound keeps
       that at 0.1 or more (BSIM4 limits the value to 0.99).
   * - PBSWGS (V)
     - 1
     - 1
     - 0.1 to 1.5
     - 0.1 to 1.5
     - Built-in potential of the sidewall. BSIM4 raises values below 0.1 V to
       0.1 V. A silicon junction stays below about 1.1 V, and 1.5 V leaves
       margin.

8 Junction current group
------------------------

The junction current group sets the forward current of the drain junction.
It is freed in stage 3c on the Ib-Vd sweep, in which the drain goes from 0 V
to 0.7 V below the bulk (above it for a pfet) with gate, source and bulk at
0 V, and the current is read at the bulk terminal at every fitting
temperature. A fast input edge drives a lightly loaded output beyond the rail
through the gate-to-drain capacitance, and this junction then conducts.

The instances give no junction area or perimeter, and with AS and PS at zero
BSIM4 takes a fixed saturation current of 1e-14 A for the junction. JSS, JSWS,
JSWGS and their temperature exponent XTIS do not act on it, and they are not
fitted. The forward current is Isat * (exp(V / (NJS * Vt)) - 1), which changes
with temperature through Vt alone. The kit's current rises with the slope of
an emission coefficient near 1.3 at low bias and bends over from a few tens of
microamperes, where it also passes the drain diffusion resistance of the kit's
subcircuit. NJS follows the slope and IJTHSFWD the bend, because above the
current IJTHSFWD BSIM4 continues the diode as a straight line with the slope
it has there. With NJS alone the design review's trial left 0.050 decade at
100 °C, and with both 0.009 decade.

The card gives only the source-side names. BSIM4 copies NJS to NJD and
IJTHSFWD to IJTHDFWD when those are not given, as for the junction group. In
the I-V sweeps the drain junction is under reverse or zero bias, where NJS
moves its current by less than the saturation current of 1e-14 A, a hundredth
of the 1 pA floor of every loss term. No capacitance depends on the group.

The table gives the defaults, the bounds and the reasons of the junction
current group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - NJS
     - 1
     - 1
     - 0.5 to 3
     - 0.5 to 3
     - Emission coefficient, 1 for an ideal diffusion current and 2 for
       recombination in the depletion layer. The range holds both with
       margin on either side.
   * - IJTHSFWD (A)
     - 0.1
     - 0.1
     - 100e-12 to 1
     - 100e-12 to 1
     - Forward current above which the diode is continued as a straight
       line. At 100 pA the line would cover nearly the whole sweep, and 1 A is
       never reached, so the range spans both ends of the bend on a log
       scale. The default of 0.1 A leaves the exponential alone over the
       sweep.

9 Temperature group
-------------------

The temperature group sets how threshold voltage, mobility, saturation
velocity, series resistance and the gate-edge junction change with temperature.
It is freed in stage 4 on the ratios of drain current and Cdd to their 27 °C
values, with all other groups fixed. Under TEMPMOD 0 the factor T/TNOM - 1 runs
from -0.223 at -40 °C to 0.327 at 125 °C, and T - TNOM from -67 K to 98 K. Both
are zero at 27 °C, where the group therefore leaves the curves of the earlier
stages unchanged. KT1 and KT1L also move VFBZB, and with it the intrinsic
charge seen in Cdd at other temperatures.

The table gives the defaults, the bounds and the reasons of the temperature
group.

.. list-table::
   :header-rows: 1
   :widths: 13 9 9 13 13 43

   * - Parameter
     - Default n
     - Default p
     - Bounds n
     - Bounds p
     - Reason
   * - UTE
     - -1.5
     - -1.5
     - -3 to 0
     - -3 to 0
     - Mobility exponent, U0 * (T / TNOM)^UTE. Mobility falls with temperature
       in silicon over this range, which makes 0 the physical limit. The lower
       bound is twice the default.
   * - KT1 (V)
     - -0.11
     - -0.11
     - -0.6 to 0.1
     - -0.6 to 0.1
     - Threshold shift KT1 * (T/TNOM - 1). The range is -2 mV/K to
       0.33 mV/K, which holds the default (-0.37 mV/K) and typical values near
       -1 mV/K.
   * - KT1L (Vm)
     - 0
     - 0
     - -20e-9 to 20e-9
     - -20e-9 to 20e-9
     - Length term of KT1, ±0.13 V at Leff 0.15 µm. It acts exactly like KT1
       at one length (section 1).
   * - KT2
     - 0.022
     - 0.022
     - -0.2 to 0.2
     - -0.2 to 0.2
     - Body bias term of the threshold shift, KT2 * Vbseff. At 0.9 V body bias
       it adds at most ±0.18 V to KT1.
   * - UA1 (m/V)
     - 1e-9
     - 1e-9
     - -5e-9 to 5e-9
     - -5e-9 to 5e-9
     - Temperature term of UA, UA + UA1 * (T/TNOM - 1). At 125 °C the bound
       moves UA by ±1.6e-9, more than the UA default.
   * - UB1 (m²/V²)
     - -1e-18
     - -1e-18
     - -5e-18 to 5e-18
     - -5e-18 to 5e-18
     - Temperature term of UB. At 125 °C the bound moves UB by ±1.6e-18, a
       third of the UB range.
   * - UC1 (m/V²)
     - -56e-12
     - -56e-12
     - -500e-12 to 500e-12
     - -500e-12 to 500e-12
     - Temperature term of UC. At 125 °C the bound moves UC by ±160e-12,
       close to the UC bound.
   * - AT (m/s)
     - 33e3
     - 33e3
     - 0 to 200e3
     - 0 to 200e3
     - Fall of saturation velocity, VSAT - AT * (T/TNOM - 1). Saturation
       velocity falls with temperature, and 0 is the physical limit. The
       upper bound is about six times the default and interacts with VSAT
       (section 10).
   * - PRT (Ω·µm)
     - 0
     - 0
     - -200 to 1000
     - -200 to 1000
     - Temperature term of RDSW, RDSW + PRT * (T/TNOM - 1). Resistance rises
       with temperature and PRT is normally positive. The small negative
       margin covers a flat resistance, and BSIM4 sets a negative result to
       zero (section 10).
   * - TCJSWG (1/K)
     - 0
     - 0
     - 0 to 5e-3
     - 0 to 5e-3
     - Sidewall capacitance CJSWG * (1 + TCJSWG * (T - TNOM)) of source and
       drain. The capacitance rises with temperature, and 0 is the physical
       limit. The upper bound adds 49 % at 125 °C.
   * - TPBSWG (V/K)
     - 0
     - 0
     - 0 to 5e-3
     - 0 to 5e-3
     - Built-in potential PBSWG - TPBSWG * (T - TNOM) of source and drain. The
       built-in potential falls by about 1 mV/K to 2 mV/K, 0 is the physical
       limit and 5 mV/K leaves margin. BSIM4 clamps the result at 0.01 V
       (section 10).

10 Bounds in the search
-----------------------

CMA-ES searches each stage in the unit box. Each parameter maps onto [0, 1]
linearly, or logarithmically where both bounds are non-zero, have the same
sign and differ by more than a factor of 10. The log-scaled parameters are K1,
DVT1, DSUB, NFACTOR, U0, PCLM, PDIBLC2, DROUT, PSCBE1, PSCBE2, DELTA, AGIDL,
BGIDL, CGIDL, CGSO, CGDO, CKAPPAS, CKAPPAD, CLC, CLE, NOFF, CJSWGS, MJSWGS,
PBSWGS and IJTHSFWD. This is one reason why several parameters whose physical limit is zero
have a small positive lower bound instead. The start maps into the box, and a
sample outside the box is simulated at the nearest point on its surface and
pays a penalty that grows with the square of its distance.

Each bound has one of four reasons, given in the tables:

* a limit of BSIM4, where it stops with a fatal error, resets the value or
  warns (for example DVT1, PCLM, CKAPPAS, A2, MOIN and PBSWGS),
* the physical sign of an effect, where zero means the effect is absent (for
  example RDSW, UTE, AT and TCJSWG),
* a square root or denominator of the BSIM4 equations that must stay
  positive, such as 1 + DVT2 * Vbseff, 1 + KETA * Vbseff and 1 - MJSWGS,
* a range that contains the default and the plausible values with margin, so
  that a fitted value should not rest on the bound.

A fitted value within 0.1 % of the search range from a bound is listed in the
on_bound field of the stage record and in the log. The distance is taken in
the unit box, that is logarithmically for log-scaled parameters. PSCBE2, whose
bounds span nine decades, is listed within 2.1 % of either bound. Several
defaults sit on a bound. A1, AGS, CDSCD, CGBO, CGSL, CGDL, TCJSWG and TPBSWG
start at zero, where their effect is absent, and A2 starts at BSIM4's limit
of 1, where the non-saturation effect is off. AGIDL starts at its lower bound,
where GIDL is negligible at the default BGIDL and EGIDL. A fitted value on
such a bound means the kit's curves show no such effect, and it is not a
failure. The same holds for a member of a combination of section 1.

Some bounds interact across stages, because a later stage fits a temperature
term against a base value that an earlier stage fixed:

* VSAT and AT. BSIM4 stops when VSAT - AT * (T/TNOM - 1) is not positive,
  which at 125 °C means AT must stay below 3.06 * VSAT. The full AT range
  is safe only for a VSAT above 65.3e3 m/s, and at the VSAT lower bound AT
  must stay below 91.9e3 m/s.
* RDSW and PRT. BSIM4 sets a negative RDSW + PRT * (T/TNOM - 1) to zero with a
  warning. A PRT of 1000 Ω·µm does this at -40 °C for an RDSW below
  223 Ω·µm, and a PRT of -200 Ω·µm does it at 125 °C for an RDSW below
  65 Ω·µm.
* PBSWGS and TPBSWG. BSIM4 clamps PBSWGS - TPBSWG * (T - TNOM) at 0.01 V. At
  125 °C and a TPBSWG of 5 mV/K this happens for a PBSWGS below 0.50 V.

A candidate that makes BSIM4 stop yields no curves and ranks last in its
generation. Its deck is run again one candidate at a time, which loses only
the offending card, and a stage ends with an error when more than half of one
generation fails.
