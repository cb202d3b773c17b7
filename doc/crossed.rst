Crossed corners
===============

The locked corners pair slow devices with a low supply and cold, and fast
devices with a high supply and heat. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them,
outside CI, with `make crossed`. That runs

::

    signoff sim signoff/crossed/kilnull_crossed.toml vga tia_loop integrator_loop correlator integrator startup --out build/crossed

on the correlator and the integrator's two cells from their extracted and
merged netlists, and on the bias, VGA and TIA from the schematic, without
mismatch. The configuration holds the specification's limits for these
figures and the blocks' own rows, and signoff/kilnull.toml keeps the locked
corners as they are.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 20 10 10 10 10 10

   * - Name
     - Devices
     - Passives
     - Supply
     - Temperature
     - Why
   * - ss_cold_high
     - ss
     - wcs
     - 3.6 V
     - -40 C
     - slow and cold with the highest supply
   * - ss_hot_low
     - ss
     - wcs
     - 3.0 V
     - 85 C
     - slow and hot with the lowest supply
   * - ff_hot_low
     - ff
     - bcs
     - 3.0 V
     - 85 C
     - fast and hot with the lowest supply
   * - ff_cold_high
     - ff
     - bcs
     - 3.6 V
     - -40 C
     - fast and cold with the highest supply
   * - ss_bcs_cold_low
     - ss
     - bcs
     - 3.0 V
     - -40 C
     - passives against transistors
   * - ff_wcs_hot_high
     - ff
     - wcs
     - 3.6 V
     - 85 C
     - passives against transistors
   * - sf, fs
     - sf, fs
     - typical
     - 3.3 V
     - 27 C
     - the correlator's skewed inverter and the mixer lean on one device
       type tracking the other

Every row held at every crossing. The figures printed were these (the loop
margins are the lowest and highest of both ranges or both source ends):

.. list-table:: Figures
   :header-rows: 1
   :widths: 14 8 10 8 10 8 8 9 8 8 9

   * - Crossing
     - vga im3_dbc
     - tia pm_dm_deg
     - tia pm_cm_deg
     - integrator pm_dm_deg
     - integrator pm_cm_deg
     - correlator gain_ratio
     - gate low / high (V)
     - fast_rc_ratio
     - track_rc_ratio
     - start_us, core_ua
   * - ss_cold_high
     - -66.74
     - 67.2 to 111.3
     - 76.9 to 77.2
     - 77.6 to 86.5
     - 64.6 to 77.5
     - 0.944
     - -0.004 / 3.606
     - 1.155
     - 10.68
     - 0, 7.85
   * - ss_hot_low
     - -69.81
     - 69.1 to 116.4
     - 77.8
     - 76.7 to 89.4
     - 64.3 to 77.6
     - 0.936
     - -0.139 / 3.007
     - 1.162
     - 10.67
     - 0, 10.16
   * - ff_hot_low
     - -71.54
     - 58.8 to 102.5
     - 64.5 to 64.7
     - 75.9 to 88.6
     - 59.3 to 72.7
     - 0.938
     - -0.132 / 3.003
     - 1.178
     - 10.80
     - 0, 13.39
   * - ff_cold_high
     - -68.22
     - 56.4 to 94.4
     - 64.0 to 64.5
     - 76.8 to 86.2
     - 59.6 to 72.8
     - 0.945
     - -0.004 / 3.603
     - 1.172
     - 10.81
     - 0, 10.26
   * - ss_bcs_cold_low
     - -68.25
     - 54.7 to 93.7
     - 65.8 to 66.3
     - 76.1 to 87.3
     - 61.7 to 74.7
     - 0.938
     - -0.033 / 3.008
     - 1.175
     - 10.82
     - 0, 10.51
   * - ff_wcs_hot_high
     - -69.88
     - 70.8 to 117.8
     - 75.6
     - 77.5 to 87.6
     - 62.3 to 75.7
     - 0.945
     - -0.010 / 3.602
     - 1.157
     - 10.66
     - 0, 9.87
   * - sf
     - -69.51
     - 63.8 to 108.4
     - 71.6 to 71.8
     - 76.6 to 87.6
     - 62.1 to 75.3
     - 0.941
     - -0.110 / 3.304
     - 1.165
     - 10.73
     - 0, 10.30
   * - fs
     - -68.85
     - 62.9 to 107.4
     - 70.7 to 70.9
     - 77.2 to 87.7
     - 61.6 to 74.9
     - 0.942
     - -0.007 / 3.305
     - 1.168
     - 10.73
     - 0, 10.01

The startup bench's common-mode errors stayed within 4.4 mV for the TIA and
11.7 mV for the integrator against its 50 mV bound. The lowest margin of the
set is the TIA's differential loop with an open source at ss_bcs_cold_low
(54.7 degrees), against 56.4 degrees at the locked ff_hot.

Two failures were met on the way, both in the benches rather than the
blocks. In the first run, tia_loop printed no margin at ss_cold_high,
ss_bcs_cold_low and ff_wcs_hot_high, because its operating-point check still
compared the outputs with 1.8 V after vocm had moved to the bias block. It now
compares each copy with its own vocm. Two integrator_loop runs (ff_cold_high
and sf) were still in ngspice's transient operating-point fallback after
16 minutes and were stopped. The bench now starts from gmin stepping
(`.options noopiter`), which converged in about 6 s on the same deck.
