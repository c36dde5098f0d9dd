Phase interpolator
==================

The PI takes quadrature clocks at 1 GHz (CKI, CKQ, CKIB, CKQB) and a 4-bit code, and gives 16 output phases over one period, so one LSB is 62.5 ps. Current-steering pairs weighted by a thermometer-coded current DAC drive a shared load, and an output stage restores rail-to-rail edges. A bias current of 20 uA enters at IBIAS from the testbench. The block is not built yet.

Input edges
-----------

The phase testbench drives CKI, CKQ, CKIB and CKQB rail to rail with 30 ps 20-80% edges, as CMOS clocks arrive. Quadrature edges are 250 ps apart, so the PI shapes each input transition inside the block to last at least 250 ps at every corner. Without that shaping, the weighted sum of two fast edges rests near zero between them and the interpolated edge moves by a small fraction of an LSB (about 0.13 LSB at a 3:1 weight), or wherever offset and noise put it at 2:2.
