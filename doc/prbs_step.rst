Time step of the prbs bench
===========================

The ``prbs`` bench runs 143 bits at 2 Gb/s on the RC-extracted driver, so its maximum time step
sets most of the CI time. The deck runs ``tran`` with a maximum step of 5 ps. We checked that once
against 2 ps at the corner with the narrowest eye, ss_hot at 2.97 V, on the extracted netlist of
the layout of commit a485b62.

The 5 ps run is ``signoff sim signoff/driver.toml prbs --corner ss_hot --at vdd=2.97``. The 2 ps
run is the same ``run.sp`` and ``cells.spice`` from that run's folder with the ``tran`` line
changed to ``tran 2p 71500p 0 2p``, run by ngspice with the committed ``.spiceinit`` and read by
the same post script (``python -m shunt_tiles.driver.eye``).

.. list-table::
   :header-rows: 1

   * - Figure
     - 5 ps
     - 2 ps
     - Difference
   * - eye height (% of VDD)
     - 98.9551
     - 98.9545
     - 0.0006 %
   * - energy per PRBS7 bit (pJ)
     - 2.36997
     - 2.36986
     - 0.005 %
   * - energy per 1010 bit (pJ)
     - 4.58695
     - 4.5867
     - 0.005 %
   * - PRBS over periodic
     - 0.516677
     - 0.516681
     - 0.001 %

Both figures agree far inside the 1 % that we allow. With KLU the 5 ps run took 52 s and the
2 ps run 2 min 13 s on one core of this machine.
