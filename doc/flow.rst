Logic through the stock flow
============================

The loop logic (the files of ``rtl/adpll.f``, top ``adpll_core``) goes through the stock
OpenROAD flow scripts on the asap7 platform. ``scripts/flow.sh`` runs the flow's own Makefile
on ``flow/config.mk``, and Yosys reads the SystemVerilog through its built-in read_slang.
Nothing in the flow is changed. The settings below are the flow's own variables.

Constraints
-----------

``flow/adpll_core.sdc`` is in the kit's units (ps and fF).

- REF is a 4000 ps clock on ``clk_i`` with 20 ps of uncertainty.
- Every delay is derated by 5 % both ways (``set_timing_derate -early 0.95`` and
  ``-late 1.05``), in the flow's repair and in its reports alike.
- The tdc and counter samples arrive 500 ps after REF, far more than the 23 ps within which
  the tdc decides after REF_B. The register bus and the preset pins arrive at 800 ps, as from
  the host's own flops on REF.
- RST_N is a false path. Its rise passes the core's two-flop synchroniser on REF, and the
  reset from there to every other flop is timed as usual (recovery and removal).
- FC, FF and EN must settle 2000 ps before the next edge, so the DCO code moves in the first
  half of the cycle, as the loop model assumes. The read-back and status outputs get 800 ps.

Settings
--------

============================== ================ ==============================================
Variable                       Value            Reason
============================== ================ ==============================================
ASAP7_USE_VT                   SLVT             the loop update fits one REF cycle at the slow
                                                corner only with the fastest cells
CORNER, CORNERS                WC; slow fast    synthesis at the slow corner, repair and
                                                reports at both
HOLD_SLACK_MARGIN              20 ps            hold repair keeps a margin at the fast corner
SYNTH_OPERATIONS_ARGS          -booth           drops the Kogge-Stone adder map
ADDER_MAP_FILE                 (empty)          no full-adder cells
SYNTH_MEMORY_MAX_BITS          8192             the TDC decode table is a 1024 x 5 ROM
ABC_AREA                       1                11 % fewer cells than the speed script, with
                                                0.21 ns of setup slack left after routing
CORE_UTILIZATION               40 %             with PLACE_DENSITY 0.50, the cells are spread
                                                for slack and routing
POST_FINAL_REPORT_TCL          final_checks.tcl worst setup and hold slack at each corner
============================== ================ ==============================================

The flow times the slow corner with the kit's SS libraries (0.63 V, 100 C) and the fast one
with its FF libraries (0.77 V, 0 C). Their supplies lie beyond the specification's range of
0.665 to 0.735 V, but the kit has no Liberty at 125 C or at -40 C, so the logic's timing at
the ends of the temperature range is not shown.

The flow bench
--------------

``benches/flow.py`` runs the flow and prints its figures from the flow's own reports:

- After synthesis, ``flow/clock_check.tcl`` counts the registers that REF reaches. A register
  without a clock stops the bench there, because slack would then judge another design.
- After the final report, the worst setup and hold slack at each corner come from
  ``6_corners.rpt``, the period of REF from the final SDC, and the routing violations from
  the detailed router's metric, which must agree with its violation report.

A missing or unreadable report fails the bench. The layout fault of the sign-off run
(``tests/faults/flow_clock_on_wrong_port.patch``) puts REF on a port named ``clk``, as a
template for another block would, and row unclocked_registers catches it after synthesis.

Results
-------

Flow bench in the clean-clone CI run of commit 8509f11, routed logic with parasitics extracted
by the flow (OpenRCX):

============================== ========== ==========
Figure                         slow       fast
============================== ========== ==========
worst setup slack              0.130 ns   0.883 ns
worst hold slack               0.043 ns   0.015 ns
============================== ========== ==========

- REF's period in the final SDC is 4.000 ns, and all 1913 registers are clocked by it.
- Detailed routing leaves no violation.
- 44,584 cells with 4699 um2 in all, on a 107 um square die.
- The bench took 32.0 minutes and 126.1 CPU minutes there, 12.9 minutes of it in detailed
  routing (the detailed router's log of that run).
- The synchronised reset meets recovery with 3.41 ns to spare and removal with 24 ps.

The worst setup path of REF at the slow corner runs from the preset pin (preset_i, 800 ps
after REF) through the preset start's selects of the gain, band and integral path, the
filter's sums and the phase error to the reference phase register (ref_q). Before the start-up
and tracking changes (CI run of 0c03420, 1717 registers) the worst path ran from a tdc sample
to the settled code that table learning registers, with 0.208 ns of slack. With the speed
script of ABC the flow of that earlier logic left 0.275 ns of setup slack in 40 minutes (a
run outside CI).

.. image:: img/routed_logic.png
   :width: 60 %
