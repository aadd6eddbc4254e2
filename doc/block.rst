The block vireo_demo
====================

Design
------

vireo_demo is the block in which the library is placed and routed. It will hold the 4-bit carry look-ahead adder and one lane of every other row cell. Today it holds the MCML lane as far as it is built, a chain of four vireo_mcml_buf_1 from the block inputs A and A_N to the outputs X and X_N, with the fill cells in every gap. ``block/vireo_demo.py`` writes its structural Verilog, and it checks each instance's pins against the cell's schematic and LEF. The replica bias and the termination are not built yet, so VBN and VBP are block inputs for now; once vireo_mcml_rbias exists, IREF takes their place.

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

The rows are made directly on the site vireo_dh, alternately R0 and MX, so that every row edge carries VSS and VDD runs at mid-row in either flip. The flow does not use initialize_floorplan, because it puts the core's lower edge on a multiple of the 7.56 um site height. The core is sized for 50 % utilisation with a margin of four tracks on every side. Tracks are 0.48 um apart in x, offset by 0.24 um so that the Metal2 tracks run half a pitch in from every cell edge, and 0.42 um apart in y from 0. Signal pins sit on the left and right edges, on Metal3, and signals route on Metal2 to Metal5.

Supply grid
-----------

OpenROAD's followpins alternate the nets at row edges, which this frame does not have. The flow therefore draws Metal1 rails 0.44 um wide for each net, VSS on every row edge and VDD on every mid-row line, and joins them with vertical Metal2 straps 0.2 um wide. The straps cannot run over a logic cell, because the MCML cells use Metal2 over almost their full height. Before placement the flow fixes a vireo_fill_2 in every row at each end of the rows, and adds columns between them in longer rows so that no two are more than 80 sites apart. VSS runs on the first Metal2 track of such a column and VDD on the second, and each strap meets only its own net's rails through Via1. Nothing is stacked above Metal2 there, because the VBP stripe on Metal3 lies at the height of VDD. The straps reach the top and bottom edges of the die, where they carry the VDD and VSS block pins.

VBN and VBP are ordinary nets to the router. Abutted MCML cells join their Metal3 stripes, and the router reaches the stripes of the rest.

Seeds
-----

The detailed router takes the seed 1. The global and detailed placers have no seed, and the global router's random mode stays off. On commit 1fb2f69, three runs of ``taskset -c 6,7 openroad -no_splash -exit block/flow.tcl``, each with a ``BLOCK_OUT_DIR`` of its own, wrote byte-identical DEF and ODB. Two more runs with ``BLOCK_THREADS`` at 1 and at 8 wrote the same two files byte for byte.

Results
-------

These figures come from the three runs of the flow on commit 1fb2f69 above, with 2 threads.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die
     - 15.36 by 18.48 um
   * - Rows
     - 2 of 24 sites
   * - Cells
     - 20, of which 4 are vireo_mcml_buf_1 and 16 fill (4 fixed in the strap columns)
   * - Nets
     - 14
   * - Run time on two cores
     - 2.9 to 3.4 s

The routed check passes on this block in ``taskset -c 6,7 signoff run signoff/vireo.toml --only routed`` on commit 1fb2f69. It finds every row cell used as now drawn, the kit's KLayout deck reports no violation, and LVS matches all 20 devices and each of the block's eight pins as a port.
