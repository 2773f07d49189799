Characterisation
================

``ixsel char`` writes the Liberty views build/lib/ixsel_tt.lib and build/lib/ixsel_ss.lib from our
own ngspice runs. It simulates the netlist with parasitics that ``signoff extract
signoff/ixsel.toml CELL`` writes to build/extracted/CELL.spice, so that the tables describe the very
netlist that signoff simulates again. The Verilog specify delays are then taken from the tt tables.

Corners and set-up
------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
   * - tt
     - mos_tt of the kit's cornerMOSlv.lib
     - 1.20 V
     - 25 °C
   * - ss
     - mos_ss of the kit's cornerMOSlv.lib
     - 1.08 V
     - 125 °C

Every run folder holds a .spiceinit that loads the kit's compiled PSP models and sets
``num_threads=1``. ngspice runs in batch mode, one run a worker, and each worker has its own folder
under build/char/. The worker count is the count of cores that ``nproc`` gives.

Tables use the kit's index grids. Input slew is 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263 and
2.5074 ns. Load is 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18 and 0.3 pF for an X1 cell, and n times
each of these for an Xn cell.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - Input edge
     - A straight ramp from rail to rail, whose 20% to 80% time is the table's slew, so the whole
       ramp lasts the slew divided by 0.6. Every transient starts from the DC operating point of the
       inputs before the edge, as after inputs held for long, so the inner nodes of a stack hold
       their DC charge. An edge that closely follows another finds them elsewhere and can be faster,
       so a re-simulation must start the same way.
   * - Time step
     - Each transient prints and steps at most a 400th of its stop time, which grows with the load.
       The input ramp of a delay or energy run has a breakpoint at every tenth of the ramp, and at
       that spacing for 0.3 ns after it, so that the step stays short while the edge's currents flow.
   * - Delay
     - From the input at 50% of VDD to the output at 50% of VDD.
   * - Slew
     - The output's time from 20% to 80% of VDD (rising) or from 80% to 20% (falling).
   * - Load
     - An ideal capacitor from Y to ground.
   * - Enable arc
     - Y starts at the other rail with the driver off, EN rises, and delay and slew are taken as for
       a combinational arc.
   * - Disable arc
     - Y is held by an ideal source at 10% of VDD from the rail that the driver holds. The delay runs
       from EN at 50% to the last fall of the current into that source through 10% of its value
       before the edge, after which it stays below that level to the end of the run. The transition
       runs from the last fall through 90% before that point. The last fall is taken because a fast
       EN edge couples into Y and can reverse the current for a few ps before the driver lets go. A
       current that does not stay below 10% stops the characterisation with the cell and the arc.
       Both figures are independent of the load, so each row of the table holds one value.
   * - Pin capacitance
     - The charge that a 50 ps ramp on the pin draws from its source, over the swing, with Y loaded
       by 1 fF. It is taken for both edges in every state of the other inputs. ``rise_capacitance``
       and ``fall_capacitance`` are the means of each edge, ``capacitance`` the mean of both, and the
       ranges give the least and greatest.
   * - Three-state output capacitance
     - The same charge over swing with EN low and the 50 ps ramp on Y, in both states of A.
   * - Leakage
     - A DC operating point in every state of the inputs, as the sum of the power that every source
       delivers. A disabled output is held at 0 V. ``cell_leakage_power`` is the mean of the states.
   * - Internal energy
     - The energy that the VDD source delivers during one transient of an arc, less the VDD
       leakage of the starting state up to the input's 50% time and of the final state after it,
       and less VDD times the charge that the load has drawn by the end (C·VDD·V(Y)) when Y rises.
       That charge is read through a 0 V source in series with the load and summed on the same time
       points as the supply's charge, so that it cancels the load's share of that sum at any step.
       The leakage of each state comes from its DC operating point, because a transient at a large
       load ends with some charging current still flowing. The energy is given as ``rise_power``
       and ``fall_power`` of Y, by the edge of Y, for the same pin and ``when`` as the timing arc,
       in pJ.

The .spiceinit, the decks and the ngspice output of every run stay in the run folders under
build/char/ and are not committed.

Side states
-----------

An input controls Y under one or more conditions of the other inputs. MUX2I_X1 has ``when`` "!S" for
D0, "S" for D1, and "!D0&D1" and "D0&!D1" for S. States in which Y floats need no condition, because
``three_state`` covers them, so A of TINV_X1 has no ``when``. Every state of the other inputs that a ``when``
allows is a side state, so D0 to Y has the two side states D1 low and D1 high. signoff asks that a
table hold the slowest side state that its ``when`` allows. The characteriser therefore times every
side state at five grid points first, the middle of the table and its four corners, both edges of
all side states of one ``when`` in one ngspice run. A side state that is the slowest at any of these
points is swept over the whole table, and each table point keeps the slowest swept state, with the
slew and energy of that state. A ``when`` with one side state is swept at once.

Three-state outputs get ``three_state`` on Y with an enable arc and a disable arc from EN and no
``when``, because the state of A only sets the edge of Y.
