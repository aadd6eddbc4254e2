The block vireo_demo
====================

Design
------

vireo_demo is the block in which the library is placed and routed. It will hold the 4-bit carry look-ahead adder and one lane of every other row cell. Today it holds the MCML lane as far as it is built. The replica bias vireo_mcml_rbias takes its reference current on the block pin IREF and drives VBN and VBP. A chain of four vireo_mcml_buf_1 runs from the block inputs A and A_N to the outputs X and X_N, and the termination vireo_mcml_term_1 loads X and X_N. Fill cells take every gap.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Pin
     - Direction
     - What it carries
   * - A, A_N
     - input
     - the lane's differential input
   * - IREF
     - input
     - the reference current of vireo_mcml_rbias, fed from outside the block
   * - X, X_N
     - output
     - the lane's differential output
   * - VDD, VSS
     - supply
     - the supplies, on Metal2 straps at the top and bottom edges

VBN and VBP are nets inside the block. The bias cell drives them, and every MCML cell takes them on its Metal3 stripes.

Termination
-----------

X and X_N leave the block with no receiver inside it. Each earlier buffer drives the input pair of the next, so without a termination the last buffer would see a lighter load than the others and switch faster than they do. vireo_mcml_term_1 on X and X_N gives lane_buf_4 the same one input load. The termination's input capacitance is in the Liberty, so OpenSTA times lane_buf_4 on that load too (doc/liberty.rst, Paths). No other pair in the lane needs a termination, because every buffer loads both rails of its input pair alike.

Netlist
-------

``block/vireo_demo.py`` writes the structural Verilog and checks it before writing. Each instance must connect exactly the signal ports of the cell's schematic, and the cell's LEF gives the direction of each port. Every net that a cell reads must have one driver, a block input or a cell output, and every block output must be driven. A pair of nets N and N_N must have a receiver in the block and equal loads on its two rails. The generator stops with an error on any of these, so a netlist without the bias cell, with VBN driven twice or with X and X_N left open is never written.

``make block`` runs three steps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - What it does
   * - ``block/vireo_demo.py``
     - writes build/block/vireo_demo.v
   * - ``block/flow.tcl`` in OpenROAD
     - floorplan, rows, tracks, strap columns, pins, placement, fill, supply grid and routing, then build/block/vireo_demo.odb and .def
   * - ``block/stream.py`` in KLayout
     - reads the DEF with the kit's technology LEF and our LEF, takes every cell from our own GDS and writes build/block/vireo_demo.gds with the layer numbers of the kit's map

Floorplan
---------

The rows are made directly on the site vireo_dh, alternately R0 and MX, so that every row edge carries VSS and VDD runs at mid-row in either flip. The flow does not use initialize_floorplan, because it puts the core's lower edge on a multiple of the 7.56 um site height. The core is sized for 50 % utilisation with a margin of four tracks on every side, and no row is narrower than the widest cell. Tracks are 0.48 um apart in x, offset by 0.24 um so that the Metal2 tracks run half a pitch in from every cell edge, and 0.42 um apart in y from 0. Signal pins sit on the left and right edges, on Metal3, and signals route on Metal2 to Metal5.

A cell wider than the gap between two strap columns cannot be placed among them. The flow gives each such cell a row of its own at the bottom of the core and fixes it at the left end of that row before placement. The core then has as many rows as its area needs at the target utilisation, and at least one more than the wide cells take. vireo_mcml_rbias is 104.64 um wide, so it sits alone in the bottom row, and the placer puts the lane in the rows above.

Supply grid
-----------

OpenROAD's followpins alternate the nets at row edges, which this frame does not have. The flow therefore draws Metal1 rails 0.44 um wide for each net, VSS on every row edge and VDD on every mid-row line, and joins them with vertical Metal2 straps 0.2 um wide. The straps cannot run over a logic cell, because the MCML cells use Metal2 over almost their full height. Before placement the flow fixes a vireo_fill_2 in every row at each end of the rows, and adds columns between them in longer rows so that no two are more than 80 sites apart. VSS runs on the first Metal2 track of such a column and VDD on the second, and each strap meets only its own net's rails through Via1. Nothing is stacked above Metal2 there, because the VBP stripe on Metal3 lies at the height of VDD.

The straps reach the top and bottom edges of the die, where they carry the VDD and VSS block pins. A row that holds a wide cell has only the columns at its ends, and its rails are fed from them. Above such a row the inner straps start at the upper edge of its top VSS rail, clear of the bias cell's Metal2, and carry pins at the top edge alone.

Pins and routing
----------------

The flow places the cells roughly without the pins, then lets place_pins choose the pins' places, and places again. The bias cell is fixed before that first placement, and its IREF pin lies at its left end. IREF therefore comes to the left edge beside the bottom row, and one Metal3 wire and a Via2 join it to the cell.

VBN and VBP are ordinary nets to the router, between rows as elsewhere. Abutted MCML cells join their Metal3 stripes, and the router reaches the stripes of the rest through Via3 from Metal4 or on Metal3 itself.

The detailed router's pin access tries every pair of access points on neighbouring pins of a core cell. On the bias cell's full-width stripes it had not finished after 20 minutes. The flow therefore gives the masters of the wide cells the class BLOCK while detailed_route runs, so that the router takes each of their pins on its own, and gives them back their class before it writes the database. The router then warns for every access point on a block pin of several polygons, as VBN has, and the flow silences that warning (DRT-6000) for that step alone.

A netlist without a wide cell goes through the flow as before. From the four-buffer netlist that ``make block`` writes on commit f9e39db, this flow and that of f9e39db wrote byte-identical DEF and ODB.

Seeds
-----

The detailed router takes the seed 1. The global and detailed placers have no seed, and the global router's random mode stays off. Six runs of ``taskset -c 6,7 openroad -no_splash -exit block/flow.tcl``, each with a ``BLOCK_OUT_DIR`` of its own, wrote byte-identical DEF and ODB. Two more runs with ``BLOCK_THREADS`` at 1 and at 8 wrote the same two files byte for byte. These runs were on commit f9e39db with the work tree of the time, which carried an earlier drawing of vireo_mcml_rbias, 218 sites wide, and this change to the block.

Results
-------

Every figure in this table comes from ``make`` and then ``signoff run signoff/vireo.toml`` whole, on commit cb805a3, with two cores. The run time is the one that scripts/timed printed for that run.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die
     - 111.36 by 26.04 um
   * - Rows
     - 3 of 224 sites
   * - Cells
     - 223, of which 1 is vireo_mcml_rbias, 4 are vireo_mcml_buf_1, 1 is vireo_mcml_term_1 and 217 are fill
   * - Nets
     - 15
   * - Run time on two cores
     - 5 s

The routed check of the same run passes on this block. It finds every row cell used as now drawn, vireo_mcml_rbias and vireo_mcml_term_1 among them, the kit's KLayout deck reports no violation, and LVS matches all 50 devices and each of the block's seven pins as a port.
