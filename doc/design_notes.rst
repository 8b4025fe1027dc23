Design notes
============

Each note records a failure met while the design was built: what failed,
its cause and the fix. Figures name the run that showed them.

Differential probes in measures
-------------------------------

The settling deck's ``.meas ... find v(xdut.topp,xdut.topn)`` failed with
"no such vector" although both nodes existed. ngspice does not accept the
two-node form for hierarchical names in a measure. The decks now measure
``par('v(xdut.topp)-v(xdut.topn)')``.

Analysis run twice in batch mode
--------------------------------

The converter deck writes its record from a ``.control`` block that calls
``run``. In batch mode ngspice then runs the transient a second time after
the block, which doubled the CPU time. The block now ends with ``quit``.

XSPICE tightens the time step
-----------------------------

With the controller in d_cosim, ngspice lowers ``trtol`` to 1 for every
XSPICE device, and a two-conversion run at typical did not finish in
13 minutes. The deck sets ``.option xtrtol=7``, which restores the default
truncation tolerance, and the same run took about 3 minutes.

Operating point with the controller in d_cosim
----------------------------------------------

The converter's operating point failed after gmin and source stepping and
left every node at NaN. The controller's outputs are undefined before Icarus
has run, and the bistable cells (SR latch, clock gate, bootstrap) have no
unique DC state. The deck starts from a power-up state with ``uic``; the
reset and the dummy conversion that follows it settle every latch before the
first measured conversion.
