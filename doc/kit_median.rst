.. --------------------------------------------------------------------------
.. kit_median.rst   error against the kit's tables at typical
.. --------------------------------------------------------------------------

==========================
guardsig kit median error
==========================

1. Method
=========

signoff's reference check compares every delay and transition entry of a
written library with the kit's shipped table at the same corner, and holds
the median error to the specification's 25 % for a plain netlist. Of the
three corners of configs/baseline.toml only typical (tt, 1.80 V, 25 C) is
shipped by the kit, so the figure exists there alone. The kit's reference
corners (tt at 100 C, ff at −40 C and 1.95 V, ss at 100 C and 1.60 V) are
not built and stand as ``plan:reference_corners`` in signoff/pending.

The split into delays and transitions below is the median of
``|own − kit| / kit`` over the rows of each table kind in the per-entry file
that signoff writes (build/signoff/guardsig/models/reference.typical.csv).
signoff's own figure is the first row.

2. Run
======

The figures come from ``make lib JOBS=6`` (``guardsig characterize
configs/baseline.toml``) followed by ``signoff run signoff/guardsig.toml``
at commit e985eef, which ended SIGNOFF PASS. The run's figure
``kit_median_error_typical_plain_pct`` was 15.85.

3. Results
==========

The table gives the median error and the median signed error (own less kit,
over kit) for each kind of entry at typical.

.. list-table::
   :header-rows: 1
   :widths: 30 12 18 20

   * - entries
     - count
     - median error (%)
     - median signed error (%)
   * - all (signoff's figure)
     - 3,008
     - 15.9
     - −15.7
   * - delays (cell_rise, cell_fall)
     - 1,504
     - 14.6
     - −14.6
   * - transitions
     - 1,504
     - 16.8
     - −16.8
   * - cell_rise
     - 752
     - 18.8
     - −18.8
   * - cell_fall
     - 752
     - 11.2
     - −11.1
   * - rise_transition
     - 752
     - 18.2
     - −18.2
   * - fall_transition
     - 752
     - 15.6
     - −15.6

The next table gives the same medians per cell.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18

   * - cell
     - entries
     - delays (%)
     - transitions (%)
   * - lpflow_inputiso1p_1
     - 720
     - 13.5
     - 15.7
   * - lpflow_isobufsrc_8
     - 1,160
     - 19.4
     - 24.4
   * - lpflow_clkbufkapwr_4
     - 400
     - 14.5
     - 16.8
   * - lpflow_clkinvkapwr_2
     - 728
     - 9.1
     - 8.8

4. Notes
========

Both kinds meet the 25 % bound. The bench's values lie below the kit's on
almost every entry, since the median error and the median signed error are
equal in size. The bench simulates the kit's plain SPICE netlist, the netlist
that signoff also simulates, and the kit's tables were made by another flow.
The cause of the offset was not measured. The transitions of isobufsrc_8 lie
nearest the bound (24.4 %), so a change of the kit's tables or of the bench's
thresholds would move this cell first.
