Device tables and mismatch
==========================

The equations and the optimiser take device behaviour from two sources: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, built from DC sweeps of the kit's models, and Pelgrom coefficients fitted to single-device Monte Carlo with the kit's mismatch sections. Both are made by ``enatune`` (``enatune lut`` and ``enatune pelgrom``) and each has an independent check that runs in CI through ``make devices``.

gm/ID tables
------------

One table holds one device type at one process corner and temperature. All voltages are magnitudes, so a PMOS table reads like an NMOS one.

=================  ==========================================================
axis               values
=================  ==========================================================
device             sg13_lv_nmos, sg13_lv_pmos
L                  0.13, 0.14, 0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0 um
finger width       0.15, 0.2, 0.3, 0.5, 1.0, 2.0 um (the drawable set)
process, temp      tt, ss, ff at -40, 27 and 125 C
VSB                0, 0.2, 0.4, 0.6 V
VGS                0 to 1.2 V in 25 mV steps
VDS                25 mV to 1.2 V in 25 mV steps
=================  ==========================================================

One deck covers one device type, L and corner. Every finger width is a device of one finger in parallel on the same nodes, and a DC sweep of VGS and VDS runs at each VSB, so the table takes 648 DC sweeps in 162 decks. The drain current, gm, gds, vth and vdss of each device are read from its operating-point values. Current and conductances are stored per um of width, because a device of n fingers carries exactly n times the current of one finger (design review R1).

ngspice evaluates no charges in a DC sweep, so the capacitances come from 676 .op points per deck on a coarser grid (VGS and VDS in 0.1 V steps, VDS starting at 25 mV). PSP reports the gate overlap capacitance apart from cgg, cgs and cgd, and the overlap has a part per device besides the part per finger. Devices of one and of two fingers are therefore read, and a gate capacitance is C = W cgg + cgg_fixed, with W the total width. The same holds for cgs, cgd and cdd, which include the gate overlap. Junction capacitances depend on the drawn diffusions and are not in the table.

=========  =======  ===============================================================
quantity   unit     meaning
=========  =======  ===============================================================
id         A/um     drain current per um of width
gm_id      1/V      gm/ID
gm, gds    S/um     per um of width
vth        V        PSP's vth at the bias
vdsat      V        PSP's vdss at the bias
cgg        F/um     gate capacitance per um, overlap included
cgg_fixed  F        gate capacitance per device (the overlap's end part)
cgs, cgd   F/um     with cgs_fixed and cgd_fixed likewise
cdd        F/um     drain capacitance without the junction, with cdd_fixed
=========  =======  ===============================================================

The tables are cached in build/lut under a key made from the kit's model files (cornerMOSlv.lib, the lv model and parameter libraries and psp103.osdi) and the sweep settings, and are rebuilt when either changes. Each corner is one file with its SHA-256 recorded in a manifest. A file that is missing, does not match its digest, cannot be read, has other axes, or holds a drain current that is not positive is rebuilt. A manifest that cannot be read stops the build with an error. The build that made the tables used below took 133 s wall on 8 workers, as ``enatune lut`` printed it. CI records the CPU seconds of its own build in build/times/lut.txt.

Lookups take (device, L, finger width, gm/ID, VDS, VSB, corner) and return the quantities above, vectorised over candidates. L and finger width must be values of the table. ln(ID/W), gm/ID, gds/ID, vth and vdsat are interpolated by cubic splines over (VSB, VGS, VDS). A lookup by gm/ID solves for VGS on the strong-inversion side of the gm/ID peak by bisection inside the bracketing grid step. A value outside the table (a bias beyond its range, an L or finger width not in it, a gm/ID above the peak or below the value at 1.2 V, a corner not swept) stops with an error that names the value and the range.

Check of the tables
~~~~~~~~~~~~~~~~~~~

``enatune lut --check`` draws 200 points with a fixed seed (seed 7): device, L and finger width from the table's sets, a finger count from 1 to 8, VGS, VDS and VSB uniform over the table's range, and one of the nine corners. Each point is a fresh .op of one device of that many fingers in its own deck, and the table must reproduce its gm/ID and ID/W within 3%. The run on commit 1c19784 (runs/lut_check.csv) gave:

==========================================  ========  =======================================================
figure                                      worst     point
==========================================  ========  =======================================================
gm/ID at VGS                                -1.94%    PMOS L=0.35 um, 3 x 2 um, VGS=0.093 V, ss, -40 C
ID/W at VGS                                 -0.85%    NMOS L=1 um, 3 x 0.2 um, VDS=40 mV, ss, -40 C
ID/W through the lookup by gm/ID            -29.2%    PMOS L=0.5 um, gm/ID 32.1 /V, tt, 27 C
cgg at VGS (not gated)                      -6.97%    NMOS L=2 um, VGS=0.081 V, ff, 27 C
==========================================  ========  =======================================================

No point misses 3% on gm/ID or ID/W at VGS. Of the 155 points above the gm/ID peak, 153 could be looked up by gm/ID, and 3 of those miss 3% on ID/W. All 3 lie within a few percent of the peak, where gm/ID hardly changes with VGS. That item stands open in signoff/pending (enatune:lut_gm_id_lookup). The other 2 points have a gm/ID a few hundredths above the table's interpolated peak, and no lookup was made for them. The gate capacitance has a median error of 0.02%, and its worst errors lie near threshold on long devices, between the 0.1 V steps of its grid.

tests/test_lut.py compares the table with the design review's current densities (33.5 and 18.4 uA/um for 0.15 and 1 um fingers at VGS = VDS = 0.6 V, tt, 27 C). It checks that four fingers carry four times the current of one. It compares gm/ID with the slope of ln(ID) from two more .op runs 4 mV apart, and cgg with the gate current of an AC run at 1 MHz. It also checks a lookup just outside each range, damaged and missing cache files, and truncated and garbled sweep output.

.. image:: gm_id.png

The plot shows gm/ID against ID/W at tt, 27 C, for a 1 um finger at VDS = 0.6 V (made by studies/devices/plots.py from the tables).

Pelgrom coefficients
--------------------

The kit's mismatch sections draw, for every instance, a threshold shift (delvto) and a mobility factor (factuo), each with a sigma of A/sqrt(WL). They also draw an absolute error of the drawn width (4 nm) and length (2 nm) that does not shrink with area. The fit has the same form for one device::

    var(VTH)     = A_VT^2 / WL   + (dVTH/dL sigma_L)^2     + (dVTH/dW sigma_W)^2
    var(ln beta) = A_beta^2 / WL + (dln beta/dL sigma_L)^2 + (dln beta/dW sigma_W)^2

VTH is PSP's vth at VGS = VDS = 0.6 V. beta is the current factor in the linear region, ID / ((VGS - VTH - VDS/2) VDS) at VGS = 1.2 V and VDS = 50 mV, with VTH read at that bias. PSP's own beff is not used, because it diverges near threshold. The four sensitivities come from the tables at tt and 27 C, as slopes of cubic splines over 1/L and 1/W. Narrow- and short-channel effects grow about as the reciprocal of the size. A spline over the size itself read half the slope of ln beta at the 0.15 um end, against a slope from two .op runs 8 nm apart. The four coefficients are found by a non-negative least-squares fit of the variances, each weighted by its own size.

Each sample is a pair of instances in one deck, and the sigma of one device is the spread of the pair differences over sqrt(2). Every deck holds 2,500 pairs, and each geometry has 5,000 pairs from two seeds. The geometries are 0.15 x 0.13, 1 x 0.13, 4 x 0.13 (two fingers), 2 x 0.25, 0.5 x 0.5, 1 x 1, 0.3 x 2 and 4 x 2 um (two fingers) for each device type.

Results
~~~~~~~

``enatune pelgrom --check`` on commit 16556cc ran every sample deck afresh and wrote data/pelgrom.toml. It took 426 s wall on 8 workers and 3,274 CPU seconds with the check.

=====================  ========  ==========  ==========  ==========
coefficient            NMOS      kit         PMOS        kit
=====================  ========  ==========  ==========  ==========
A_VT (mV um)           3.915     3.9         2.206       2.2
A_beta (% um)          0.463     0.489       0.362       0.319
sigma_W (nm)           4.03      4           3.68        4
sigma_L (nm)           1.79      2           1.88        2
=====================  ========  ==========  ==========  ==========

The kit column for A_beta is the kit's factuo coefficient (0.5 and 0.33 % um) times the response of the fit's beta to the mobility factor (0.945 and 0.941), with the threshold shift's share added in quadrature (0.33 and 0.34 /V times A_VT). A test works out both from .op runs with the PSP instance altered (tests/test_pelgrom.py). The threshold fits every geometry within 1.3%. The current factor fits within 9% except at 4 x 2 um (-12% NMOS, -6% PMOS), where the length sensitivity comes from the spline's end at L = 2 um. The NMOS A_beta is 5% below the kit's value. The PMOS A_beta is 13% above it, beyond the 10% of the hand check, and stands open in signoff/pending (enatune:pelgrom_beta_pmos).

.. image:: pelgrom.png

The plot shows the sigma of one device against 1/sqrt(WL), measured (filled), fitted (open) and the area term alone (dashed), made by studies/devices/plots.py from data/pelgrom.toml.

Check of the coefficients
~~~~~~~~~~~~~~~~~~~~~~~~~

``enatune pelgrom --check-only`` checks the coefficients in data/pelgrom.toml on other geometries, other seeds (5100 and up) and other circuits, with 5,000 samples each in decks of 500.

- A differential pair at gm/ID = 12 on a common source held at VSB = 0.2 V. Each device is held at the bias current by its own DC loop from drain to gate, which keeps VDS at VGS plus a fixed shift (0.6 V at the nominal point). The input offset is the difference of the two gate voltages.
- A current mirror at VGS = 1.0 V. The diode is fed with the bias current, the output drain follows the diode's voltage, and the figure is the relative sigma of the output current.

The prediction takes the sensitivities of ln(ID) to the four mismatch sources from one deterministic .op deck per case. That deck holds copies of the circuit's first device on its nominal bias, with delvto and factuo altered on the PSP instance and W and L changed on the instance line, each stepped up and down. A device's sigma of ln(ID) follows from the fitted coefficients. The mirror's sigma is sqrt(2) times that, and the pair's offset is sqrt(2) times that over (gm + gds)/ID, because VDS moves with VGS in the pair's loops. The first run used gm/ID alone and read the two NMOS pairs 6.3% and 3.8% high and the PMOS pair at 1 x 0.18 um 3.1% high. The gds term is the circuit's own, and no coefficient was refitted for it.

========  ======  ===============  ==========  ==========  =======
circuit   device  W x L (um)       measured    fit         error
========  ======  ===============  ==========  ==========  =======
pair      NMOS    1 x 0.18         12.46 mV    12.55 mV    +0.70%
pair      NMOS    3 x 0.35 (3)     5.237 mV    5.206 mV    -0.59%
mirror    NMOS    2 x 0.5 (2)      1.588 %     1.572 %     -0.98%
mirror    NMOS    0.6 x 1 (2)      2.124 %     2.110 %     -0.68%
pair      PMOS    1 x 0.18         7.279 mV    7.280 mV    +0.02%
pair      PMOS    3 x 0.35 (3)     3.111 mV    3.071 mV    -1.27%
mirror    PMOS    2 x 0.5 (2)      1.175 %     1.160 %     -1.34%
mirror    PMOS    0.6 x 1 (2)      1.566 %     1.570 %     +0.30%
========  ======  ===============  ==========  ==========  =======

The table is runs/pelgrom_check.csv, from ``enatune pelgrom --check-only`` on commit 1c19784. That run read back the sample values of the run on 16556cc by digest, and the run on 16556cc gave the same figures. Every case agrees within the 3% limit. The standard error of a sigma from 5,000 samples is 1%. When its 82 decks ran before commit acd9851 (the same sample decks), the check alone took 415 CPU seconds by /usr/bin/time. CI records its own figure in build/times/pelgrom_check.txt. The fit is not run in CI. ``make characterise`` reruns it in about 3,000 CPU seconds, and the values of each sample deck are kept beside it under a digest of the deck and the kit's model files.
