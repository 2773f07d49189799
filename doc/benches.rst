Benches
=======

The benches are plain ngspice decks with a title line under benches/. signoff runs them on the
extracted netlists at the tt and ss corners, and judges every figure that a deck prints as
``name = number`` against the specification's rows in signoff/ixsel.limits.toml. A bench prints the
conditions that a row depends on beside its figure, so that a wrong load or rate can be seen in the
report.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - Prints
     - Rows
   * - skew
     - For each selector and three-state cell, the slowest select or enable to Y delay minus the
       slowest data to Y delay in ps (``CELL_ps``), the load used (``CELL_load_ff``) and every
       delay taken.
     - One stretch row a cell, within ±10 ps.
   * - eye
     - For one ser16x4 lane at 1.25 Gb/s, the eye height in % of VDD (``height_pct``), the eye
       width in UI (``width_ui``) and the count of wrong bits (``bit_errors``).
     - Height at least 50% and width at least 0.5 UI, binding.
   * - eye_rate
     - The same lane at one higher rate a run (1.875, 2.5 and 3.125 Gb/s), whether its eye is open,
       and the highest open rate (``max_open_gbps``).
     - A stretch row with 2.5 Gb/s as its target.
   * - trim
     - The duty cycle of one lane clock in % for every trim setting, and the clock's high and low
       levels in % of VDD.
     - The project's own, which ask that the duty cycle moves both ways.

Skew
----

The skew bench drives each cell's inputs with 50 ps ramps and loads each Xn cell with n times
10 fF, as the specification's skew rows state. TBUF_X8 therefore sees 80 fF and TBUF_X16 160 fF.
The load matters because the slowest select edge and the slowest data edge can be opposite output
edges, whose delays grow differently with the load. The bench prints the load beside every figure,
for example ``TBUF_X16_ps`` and ``TBUF_X16_load_ff = 160``.

Every delay runs from the input at 50% of VDD to Y at 50% of VDD, as "Characterisation", section
"Measurements", defines it. The bench takes the following delays, each in every side state listed.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Cell
     - Select or enable delays
     - Data delays
   * - MUX2I_X1
     - S rising and falling, with D0 low and D1 high, and with D0 high and D1 low.
     - D0 rising and falling with S low, and D1 rising and falling with S high, each with the
       other data input low and high.
   * - TINV_X1
     - EN rising with A low and with A high, with Y starting at the other rail.
     - A rising and falling with EN high.
   * - TBUF_X8
     - EN rising with A low and with A high, with Y starting at the other rail.
     - A rising and falling with EN high.

The figure is the slowest select or enable delay minus the slowest data delay. The bench prints
every delay beside it, for example ``MUX2I_X1_s_rise_y_rise_ps``, so that the figure can be
calculated again from the same output.

The bench has one instance for each side state, and one input source drives the switching input of
all of them. It rises at 100 ps and then toggles every 1 ns. The select and data delays are taken at
its fourth and fifth edges, after a whole period of toggling, because the floating nodes inside the
stacks keep the charge of earlier edges. Taken at the first edges after the operating point, some
delays of MUX2I_X1 differed by up to 5.5 ps at tt. The enable delays are taken at the first edge,
with Y set to the other rail by ``.ic``.

tests/test_skew_bench.py runs the bench at tt with its own models and netlists, and checks that each
figure equals the slowest-minus-slowest of the delays that the same run prints, within 0.01 ps. It
then runs a second deck for each cell under tests/cases/skew, once for every delay. That deck drives
the inputs with PWL sources, starts the switching input at its level after the measured edge,
toggles it three times and then makes the measured edge. It takes the input's 50% time from the ramp
instead of measuring it. A rising edge therefore follows a history that starts from the other state
than in the bench, which shows whether the toggling before the edge is long enough. Every delay and
every figure must agree with the bench within 1 ps or 3%, whichever is larger. The test also checks
that doubled delays and swapped rising and falling edges fail this comparison, so a swapped edge or
a factor of two shows.

Eye
---

The eye bench runs one lane as a transistor netlist made from the block's routed Verilog, our
extracted cells and the kit's cell netlists, with a PRBS7 word stream and fixed seeds. The eye is
taken at the TBUF output with the lane's routed load, over one PRBS7 pass a corner with ``minutes``
set. The lane starts from the reset of "Serialiser block ser16x4", section "Count and selects".

An open eye alone does not show that the lane sends the right bits. A lane with a select stuck or
swapped still switches on every bit boundary with full swing. The bench therefore samples every bit
at the eye centre and compares it with the serial stream that the input words give, D0 to D3 of each
word in order. On any error it prints a height of 0 and a width of 0, a closed eye, so the binding
rows fail, and it prints ``bit_errors`` beside them. A second script recounts the height and width
from the same run's waveform.

The eye bench simulates one lane, and the other three lanes use other selectors. The routed Verilog
of all four lanes is therefore simulated with the kit's and our Verilog models against the same
stream. Every lane must send every word in order, once from each starting state of its count.

Eye rate
--------

eye_rate runs the same lane and the same comparison at one higher rate a run, so that signoff runs
the rates side by side. An eye with any wrong bit counts as closed. The bench gives the highest rate
whose eye is open as ``max_open_gbps``.

Trim
----

The trim bench simulates the clock path of one lane, the kit inverter with its TINV legs and the
lane's load, at both corners. It drives the legs' A inputs from the trim direction bit and enables
none, then each count of legs, in both directions. It prints the duty cycle of the lane clock and
its high and low levels at every setting. The trim works when every added leg up raises the duty
cycle and every added leg down lowers it, with the levels still close to the rails.

Studies
-------

Two decks under benches/studies/ are studies of the trim, not signoff benches. They simulate the
TINV_X1 schematic that the generator writes, with the kit's sg13g2_inv_1 or sg13g2_inv_4 as main
inverter, a 10 fF load and a 1.25 GHz clock of 45% duty cycle with 50 ps edges, at tt.
trim_duty.sp drives the legs' A inputs from the clock, and trim_direction.sp from a static
direction bit. The first comment lines of each deck give the commands that run it from the project's
root. ngspice binds the kit's devices only to X cards, so the commands first copy the CDL with X
cards under build/studies/. The results are in "Design review findings", section "Second review".
