Sequencer flow
==============

Design
------

The sequencer (``rtl/seq.sv``, 24 dfrtp_1 stages, one inverter and one tie
cell after synthesis) goes through the PDK's stock OpenROAD-flow-scripts
under ``$FLOW_HOME`` for sky130hd, from the RTL to a routed GDS. The design
files are ``flow/config.mk`` and ``flow/constraint.sdc``. ``flow/run.sh``
calls the stock Makefile, times the routed result again with OpenSTA and
prints three figures, which the whole-circuit configuration reads as the
command bench ``flow``.

Every product of the flow goes under ``build/flow`` (``WORK_HOME``), and the
flow runs with that folder as its working directory, because the final report
step writes a scratch file into the current folder. No file under
``/opt/orfs`` changed during our runs. The routed GDS is
``build/flow/results/sky130hd/seq/base/6_final.gds`` and is never committed.
Every run starts from an empty ``build/flow``, so a report from an earlier
run is never read.

Run it from the project root with ``make flow`` or ``flow/run.sh``. The flow
uses two threads.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Constraint
   * - SCLK on CLK
     - 12.5 ns, 0.1 ns uncertainty for setup and hold
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets
   * - PD
     - input delay 2.5 ns max and 0 min, removal to the flip-flops not checked
   * - SLEEP, RAMP_EN
     - output delay 2.5 ns max and 0 min, 20 fF load
   * - Drivers of CLK and PD
     - sky130_fd_sc_hd__buf_2

PD clears the line asynchronously and is released with no relation to SCLK.
A release that misses the recovery window only moves SLEEP by one clock, and
each stage only ever moves from 0 to 1, so the removal check from PD is a
false path. Recovery is kept and held to the same budget as a synchronous
input, so the release still reaches all 24 reset pins within one period.
The PD to RAMP_EN path through the inverter is timed from the input budget
to the output budget. SLEEP and RAMP_EN stay inside the macro (the clock gate
and the bias), so 20 % of the period is given to each side.

Corners
-------

The flow repairs and reports two corners (``CORNERS = slow fast``) with a
hold margin of 0.1 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Reason
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v28
     - VDDS sags to 1.29 V at ss, -40 C in a burst (Sequencer note, section Supply and PD edge)
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - VDDS is back at VDD when the sequencer wakes

The first cut used ss_100C_1v60. We timed its routed result again at other
slow views, with ``final_sta.tcl`` run through the stock Makefile's ``run``
target and ``SLOW_LIB_FILES`` set on the command line. The worst setup slack
was 5.524 ns at ss_100C_1v60, 4.730 ns at ss_100C_1v40, 2.873 ns at
ss_n40C_1v35 and 1.180 ns at ss_n40C_1v28, so the last one became the slow
corner and the flow now repairs at it.

Both corners read the same SPEF, which OpenRCX extracts once in the flow's
final report step from the kit's nominal rules. The slow corner therefore
has no high-RC parasitics of its own. For a block of 48 um across with
12.5 ns of period we accept that.

Figures
-------

``flow/final_sta.tcl`` reads ``6_final.odb``, the committed SDC and
``6_final.spef`` into one OpenSTA session with both corners and writes, for
each corner, the worst slack of each path group for max and min paths. The
max paths include recovery at the flip-flops. It also writes
``check_setup``, which must be empty, and the antenna check of the routed
database. ``flow/figures.py`` then takes the worst over both corners.
The violation count is the routing DRC of the last detailed route plus the
antenna nets. The DRC count is the number of entries in ``5_route_drc.rpt``,
and it must equal the router's last count in its log. A missing, empty or
unreadable report, a failed ORFS step or a missing GDS ends the script with
a non-zero exit and no figure. ``tests/test_flow.py`` checks the reader on
report excerpts in ``tests/cases/flow``: a known answer with a negative hold
slack, both corners and both path groups in either order, a route log whose
last count disagrees with the report, and every report missing or garbled.

Results from ``signoff sim signoff/wethex.toml flow --corner tt -j 2 --out
build/signoff/flowsim`` at commit 9eed61c:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - setup_slack_ns
     - 1.422
     - delay[23] to SLEEP, slow
   * - hold_slack_ns
     - 0.097
     - delay[13] to delay[14], fast
   * - violations
     - 0
     -
   * - CPU time (user + sys)
     - 88.7 s
     - 81 s wall

The worst setup path includes 4.74 ns of a clkdlybuf4s50_1 that the flow
inserted as the SLEEP port buffer. The recovery group is at 6.334 ns. The same
reads as ``final_sta.tcl`` followed by ``set_timing_derate -early 1.0`` and
``-late 1.0`` gave 1.826 ns and 0.116 ns on the same layout (an earlier run of these
settings at commit 21c4a9f, with the same figures), so the derate is
applied. The flow inserted two hold buffers at
clock tree synthesis.

Not run by the bench
--------------------

- KLayout DRC of the routed GDS is not part of the figure. We ran the
  flow's ``drc`` target (``make -f $FLOW_HOME/Makefile drc`` with the
  settings of ``run.sh``, in ``build/flow``) on the result above and it found
  0 violations in 9 s of CPU. The tie cell that the flow places for the constant one is
  the kind that can break npc.2 next to some cells, so a change of placement
  should be checked this way again.
- LVS of the routed block was not run, because the flow's ``make lvs`` fails
  as installed.

Failures met
------------

- **Timing script without the flow's helpers.** The first run stopped in
  ``final_sta.tcl`` with ``invalid command name
  "env_var_exists_and_non_empty"``, because the stock ``read_liberty.tcl``
  needs the flow's ``util.tcl``. The script now sources it first.
- **No corner option on the worst-slack report.** The OpenSTA in this
  OpenROAD build has scenes in place of corners, and ``report_worst_slack
  -corner`` fails (STA-0562). The script uses ``report_checks -scenes`` with
  the slack-only format instead.
