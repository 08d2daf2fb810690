Design failures
===============

Each failure met while designing muster-edge: what failed, its cause, its fix (or why there is none
yet). Figures are from the schematic unless a line says otherwise, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - What failed
     - Cause
     - Fix
   * - me_envdet: env step at 400 mV peak, 80% depth, is 15.2 mV at tt, 0.82 mV at ss_cold and
       66.2 mV at ff_hot against the plan's 150 mV (``signoff sim signoff/muster_edge.toml envdet
       --corner tt|ss_cold|ff_hot``).
     - At 400 mV peak the diode-connected nfet_01v8_lvt is in weak inversion at the carrier's crest:
       its mean current falls e-fold for every n U_T of env, and the body effect (body at VSS) makes
       that about x100 per 150 mV at tt. More width does not help: M1's gate-source capacitance
       couples a share f = Cgs/C_env of the carrier onto env and cuts the drive to A(1 - f), and at a
       fixed R1 C_env = 76 ns the width needed grows with C_env, so C_env drops out and env depends on
       f and the process alone (best f about n U_T/A, about 0.1). At ss_cold the lvt device carries
       20 times less than at tt at 0.4 V.
     - None within the named circuit. Sizes tried (attempt 1): W 30 to 3000 um, L 0.15 to 2 um,
       nf 1 to 20, R1 150 to 500 kohm at fixed tau; tau x10 (diagnosis only) gives 45 mV at tt.
       Attempt 2: the body tied to rf in an isolated p-well (deep n-well at env, its junctions
       modelled with the kit's pw2dn and ps2dn diodes): 12.7 mV at tt, 63 mV at ff_hot (a deck
       outside the project, kit models, ngspice 45). The step reaches 150 mV at tt only near 0.65 to
       0.7 V peak. Open: decode and pulse width at 400 mV stay pending.
   * - me_envdet exploration: rf's peak read 368 mV and rf carried about 0.9 pF.
     - The exploration deck's own parameters ``w`` and ``nf`` appeared in the instance's ``ad``
       expression and took the kit subcircuit's values: 20 times the junction area.
     - Parameters of the deck renamed (``wt``, ``nfg``).
   * - me_envdet: first env time constant read 96 ns.
     - Holds of 600 ns while avg (0.92 us) still fed current back into env through R2.
     - Holds of 1 to 3 us and a three-point fit with a free asymptote.
   * - me_envdet and me_lpf first cut: time constants 69 ns and 869 ns.
     - The nodes' parasitics were overestimated.
     - C1 raised from 150 to 179 fF, C2 from 206 to 223 fF.
   * - envdet bench: rf's sampled peak read 784 mV for about 790 mV.
     - A time step locked to exactly T/20 samples the carrier at the same phases every cycle.
     - Largest step T/20.13, so that the samples slide along the carrier's phase.
   * - Gate-level sequencer in ngspice, ngspice's default largest step (a fiftieth of the run):
       the counter skipped and repeated counts (0 1 2 6 7 8 8 9 ...), and rel never rose; the same
       netlist counted correctly in Icarus with the kit's functional models.
     - Steps of up to 0.44 us across the flip-flops' internal transitions.
     - Every deck with kit logic sets a largest step (5 to 50 ns counted correctly; the macro decks
       use the carrier's 72.7 ps).
