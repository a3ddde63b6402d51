Second review of the plan: the cases that held
==============================================

The project's review table is ``docs/review.md`` (findings R1-R9 of the first review and the
cases C1-C4 below, each with the test or run that closes it). This page keeps, briefly, each case
of the second review of the plan that held against the design, in the project's own words.

C1. Retention bench storing only zeros
--------------------------------------
Storing only the leakier state (Q = 0) while Q is forced to 0 in retention lets a macro that
loses every stored 1, or ignores its first reads, still score 256 of 256. macro_ret now keeps the
all-zero pass for the leakage figure and adds two passes, the checkerboard and its inverse, each
held through RET and read back with the first read exactly t_wake after RET falls. bits_ok is the
worst of the three passes.

C2. RET rising next to a CLK edge
---------------------------------
Nothing arbitrated between an access that is starting and RET. The control now refuses to start
an access while RET is high, and the sequencer raises ISO only once no access is running, so an
access that has started finishes. The exactly coincident case has no mutual-exclusion element
yet, and no bench sweeps RET across a write's CLK edge: the case stays open on the pending list.

C3. Sense amplifiers firing in writes
-------------------------------------
The dummy wordline rises in every access, so a sense-enable chain with no read/write input would
let a write overwrite Q. SAE is now the tap AND the latched read flag, while DONE times reads and
writes alike. macro_fast checks, after each write that follows a read in the march, that Q still
shows the word just read (q_hold, a row of the project's own configuration).

C4. Retention current averaged before VDDP collapsed
----------------------------------------------------
Waiting only for the BLR bias left VDDP high on its decap, so the header's off-current read low.
macro_ret now prints its leakage only when C dV/dt on VDDP and on BLR_BIAS over the averaging
window is under 1% of the 1.5 uA limit; otherwise the figure is withheld and the row fails.
