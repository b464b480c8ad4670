Design review record
====================

The plan was reviewed before design work by reading it against the specification, with hand
analysis only. A second reading added two cases (L1 and L2). Each row gives the failing case, how
serious it is, what was changed, and the bench or run that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - DAC gate line switched off in BIAS and GAP, recharging only in the 5-cycle wakes, so each
       phase started with the DAC near off (about 11 nC against 12.2 nC at slow_cold)
     - serious
     - bias_en enables the DAC reference and gate line, which settle in BIAS and hold through
       GAP; the bits alone switch the current
     - wake bench starts with the bias settled and the bits off; pulse bench at every corner
   * - R2
     - The mirror's input loop (node A, M3, gate node) had no stability measure; about 30 degrees
       estimated near code 15 with Ib of 1 uA
     - serious
     - fb and gate are separate pins joined in stim_core; Ib is 1.5 uA or more; the stability
       bench breaks this loop as well as the boost loop
     - stability bench, codes 1, 8, 32 and 63, every corner
   * - R3
     - A missing logic supply left the cross-coupled shifters, and so the bridge, in their last
       state
     - serious
     - vddl_monitor forces every level shifter to its off state while vddl is missing
     - supply bench, second standby with vddl at 0 V; level shifter bench with vddl at 0 V
   * - R4
     - The shifter's hardest flip (ss and sf, 0 C, 3.6 V with 1.08 V logic) lies outside every
       corner
     - serious
     - shifter sized at those crossings (8 um pull-down against a 0.3/2 um load)
     - level shifter bench at the crossings, run outside CI
   * - R5
     - Return sink larger than Ib in some samples clipped code 0 and tilted the endpoint line;
       median worst-of-30 INL 0.62 LSB
     - serious
     - return sink about 15% below Ib, M1 unit of 25 um2 or more, amplifier offset about 1 mV
     - transfer bench, 30 samples, inl_lsb and zero_code_ua
   * - m1
     - A signed residual fails a lone maximum, since the anodic phase carries slightly more
     - minor
     - residual_charge_pct is a magnitude; the signed value is printed as residual_signed_pct
     - measurement test with the anodic charge larger than the cathodic
   * - m2
     - Bypass through the coming phase's top electrode lifted a floating electrode above vdda
     - minor
     - each wake bypasses through the electrode that the phase sinks from
     - sequencer state table; long pulse run not yet made
   * - m3
     - A gap shorter than the wake left the sink awake with the bridge open
     - minor
     - such a gap is spent wholly in WAKE_A with its bypass closed
     - sequencer; logic testbench not yet built
   * - m4
     - Reset in mid-phase left charge on floating electrodes
     - minor
     - IDLE shorts the electrodes, STANDBY floats them, 32 BIAS cycles separate shorting from the
       first top switch
     - sequencer; logic testbench not yet built
   * - m5
     - 200 Ohm switches gave 306 mV of compliance, over the stretch goal
     - minor
     - switches sized for 150 Ohm at their real gate drive at slow_hot
     - h_bridge bench (121, 108 and 122 Ohm at slow_hot); core bench
   * - m6
     - CI time could exceed its 30-minute aim
     - minor
     - transfer by operating points, model runs start with the bias up
     - CI wall time and bench CPU times in the README
   * - L1
     - A long phase at a middle code (code 32, 1000 cycles each way, 128 nC) leaves elec_r about
       0.64 V above vdda when ANODIC ties elec_w to vdda, so the off top switch conducts
     - serious
     - open: the h_bridge bench shows the off top switch clamping the electrode 0.3 to 0.4 V
       above vdda; a datasheet limit on I x (t/C - R) and a long mid-code pulse run are listed
       as pending
     - h_bridge bench (electrode held 0.64 V above vdda)
   * - L2
     - The drawn core is never itself checked, so a layout that swaps va and vb or drops the
       fb-to-gate join would pass on leaf checks
     - serious
     - the drawn core gets a configuration of kind analog of its own with DRC, LVS and
       extraction, and compliance and Rout are taken from that netlist; not built yet (no layout)
     - listed as pending with the drawn core
