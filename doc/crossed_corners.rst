Crossed corners
===============

The locked corners pair slow devices with low supply and fast devices with high supply, and give the passives the same side as the devices. The specification's ranges also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI, with ``signoff sim`` from a configuration that includes signoff/asscyc10.toml and adds the four corners. Every bench simulates the extracted residue amplifier core with its fingers merged, and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - ss, -40 C, 1.32 V, wcs passives
     - ff, 105 C, 1.08 V, bcs passives
     - ss, 105 C, 1.08 V, bcs passives
     - ff, 105 C, 1.32 V, wcs passives
   * - startup.time_us (20 us)
     - 14.45
     - 12.45
     - 10.45
     - 12.45
   * - loop.pm_deg (60 deg)
     - 87.7
     - 87.4
     - 87.9
     - 87.6
   * - loop.pm_cm_deg (60 deg)
     - 79.8
     - 82.4
     - 83.4
     - 80.5
   * - loop.gain_swing_db (64 dB in the plan)
     - 65.0
     - 57.4
     - 57.6
     - 57.5
   * - noise.input_uv (400 uV rms)
     - 94.0
     - 132.2
     - 132.8
     - 120.2
   * - residue.error_mv (0.8 mV)
     - 0.0083
     - 0.0652
     - 0.0286
     - 0.0350
   * - residue.dac_level_lsb (no row)
     - 0.024
     - 0.078
     - 0.029
     - 0.027
   * - comparator.thr_err_mv (15 mV)
     - 1.5
     - 1.5
     - 0.5
     - 2.5

Every row of the specification that these benches measure is met at the crossings. The OTA's gain at ±0.45 V output misses the plan's 64 dB at the three hot crossings, as at the hot locked corners, and stays listed in signoff/pending with its three recorded attempts. At ss, -40 C and 1.32 V the startup bench's operating point at zero supply converges only through ngspice's transient fallback, while at every locked corner it converges directly. The converter, supply and recovery benches were not run at the crossings.

Before the repairs of the same review, two crossings failed. The loop bench found a false operating point at ff, 105 C and 1.08 V (R15 in doc/design_review.rst), and the comparator bench stopped with "timestep too small" at ss, -40 C and 1.32 V. Both now run through.
