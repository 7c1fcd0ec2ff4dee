Sizing tables
=============

The blocks of the slice are sized from two kinds of table in doc/tables/. The gm/ID tables give the small-signal figures of one fin of each device at l = 21 nm, and the delay table gives inverter delays built from the same devices. Every file is written by ``python3 -m heath.tables`` (run from the project root with the root on PYTHONPATH) at the corners tt, ss and ff of signoff/heath.limits.toml, and its first line says so. The generator makes one ngspice run per device and corner for the gm/ID tables and one per threshold flavour and corner for the delays, and keeps the decks, logs and raw files in build/dev/tables/. The options ``--corners`` and ``--tables gmid delay`` rerun a part.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - gmid_DEVICE_CORNER.csv
     - One fin of nmos_lvt, pmos_lvt, nmos_slvt or pmos_slvt at tt, ss or ff (12 files). The gate is stepped from 0 to VDD in 25 mV steps (the last row is VDD itself) at a drain voltage of VDD/2 and again at 0.2 V.
   * - delay.csv
     - Inverters of lvt and slvt devices at the three corners, with a fanout of four or with an ideal load capacitor.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Models
     - VDD (V)
     - Temperature (C)
   * - tt
     - 7nm_TT.pm
     - 0.700
     - 25
   * - ss
     - 7nm_SS.pm
     - 0.665
     - 105
   * - ff
     - 7nm_FF.pm
     - 0.735
     - 0

gm/ID tables
------------

Each device has its source and bulk at 0 V, and its gate is swept in 1 mV steps. The rows are taken from that sweep. For pmos devices every voltage and current is given as a magnitude, so vgs_v is \|Vgs\| throughout. gm, gds and cgg are the BSIM-CMG operating-point values of the device. The generator also differentiates the drain current numerically and refuses the run if the two gm differ by more than 2% anywhere above 0.1% of the full current. Below about 1 nA a fin's current is no better than the simulator's abstol, which is why the model's gm is the one tabulated.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - vds_v, vgs_v
     - \|Vds\| and \|Vgs\| in volts
   * - id_per_fin_a
     - drain current of one fin
   * - gm_per_fin_s, gds_per_fin_s
     - transconductance and output conductance of one fin
   * - gm_over_id_per_v
     - gm/ID in 1/V
   * - gm_over_gds
     - intrinsic gain
   * - cgg_per_fin_f
     - total gate capacitance of one fin, overlap and fringe included (about 22.6 aF at Vgs = 0 and 62 aF at VDD for nmos_lvt at tt)
   * - ft_hz
     - gm / (2 pi cgg)

To size a device, choose its gm/ID, read the current per fin at that gm/ID from the table of its device and corner, and divide the branch current by it to get nfin. Interpolate on the logarithm of the current. Because gm/ID is a property of the inversion level, lvt and slvt give almost the same current per fin at the same gm/ID, and the flavour only moves the gate voltage (slvt sits about 63 mV lower). Note that the subthreshold swing of these FinFETs is close to ideal, so weak inversion gives about 38/V at tt, 30/V at ss and 41/V at ff.

The wire load of a net (cwire times cscale) and any load outside the device must be added to cgg before an ft or a pole is taken from the table.

Headline figures
~~~~~~~~~~~~~~~~

gm/ID in 1/V at a given current per fin, tt, \|Vds\| = VDD/2 (from gmid_DEVICE_tt.csv).

.. list-table::
   :header-rows: 1

   * - Device
     - 1 uA/fin
     - 2 uA/fin
     - 5 uA/fin
     - 10 uA/fin
     - Peak ft (GHz)
   * - nmos_lvt
     - 26.6
     - 21.4
     - 14.1
     - 9.0
     - 311
   * - pmos_lvt
     - 21.8
     - 17.2
     - 11.5
     - 7.6
     - 244
   * - nmos_slvt
     - 26.8
     - 21.6
     - 14.1
     - 9.0
     - 309
   * - pmos_slvt
     - 22.0
     - 17.4
     - 11.6
     - 7.7
     - 247

Current per fin and ft at gm/ID = 10/V, \|Vds\| = VDD/2, at each corner.

.. list-table::
   :header-rows: 1

   * - Device
     - ss (uA/fin, GHz)
     - tt (uA/fin, GHz)
     - ff (uA/fin, GHz)
     - Intrinsic gain at tt
   * - nmos_lvt
     - 5.8, 241
     - 8.8, 303
     - 11.7, 342
     - 29
   * - pmos_lvt
     - 3.5, 139
     - 6.5, 216
     - 9.6, 266
     - 17
   * - nmos_slvt
     - 5.8, 243
     - 8.7, 303
     - 11.6, 341
     - 29
   * - pmos_slvt
     - 3.6, 143
     - 6.6, 220
     - 9.7, 270
     - 17

At gm/ID = 15/V the intrinsic gain at tt is about 41 for nmos and 27 for pmos. At a fixed current per fin, gm/ID at ss is 22 to 29% lower than at tt (nmos_lvt at 5 uA/fin gives 14.1/V at tt and 10.9/V at ss).

Delay table
-----------

Every case in delay.csv is a chain driven from a 50 ohm source with 15 ps edges. A shaper inverter, the same size as the stage under test, drives the stage and three copies of it, and each copy drives four more. The stage under test drives either four copies of itself, each with its own fanout of four (load fo4), or an ideal capacitor to ground (load cap). The capacitors are not scaled by cscale, and no wire load is added anywhere. The transient runs with a maximum step of 0.25 ps.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Meaning
   * - vt, corner
     - threshold flavour (lvt or slvt) and corner
   * - nfin_n, nfin_p
     - fins of the nmos and pmos device
   * - load, load_ff
     - fo4 or cap, and the load in fF (for fo4, the switching capacitance of the four copies)
   * - tpd_rise_ps, tpd_fall_ps, tpd_ps
     - 50% to 50% delay with the output rising, falling, and their mean
   * - slew_rise_ps, slew_fall_ps
     - 20% to 80% output transition time
   * - cin_per_fin_ff
     - switching input capacitance per fin of the stage under test

The switching capacitance is the gate charge drawn over a whole edge divided by VDD, averaged over both edges. It depends only on the end states, so it includes the Miller charge of a full output swing and is the same for every load. cin_per_fin_ff divides it by nfin_n + nfin_p.

The fo4 rows have nfin_n = 4 and nfin_p from 2 to 6. The row with nfin_p = 4 is the reference FO4 inverter, and the p/n ratio that equalizes rise and fall delay is interpolated from the five rows. The cap rows use a 2/2 inverter with 0, 1, 2, 4 and 8 fF. The delay per fF is the slope of tpd_ps fitted over 1 to 8 fF, because below 1 fF the output follows the input ramp. For an inverter of other size, scale the slope by 2/nfin.

.. list-table:: FO4 inverter (4/4) and 2/2 inverter load slope
   :header-rows: 1

   * - vt
     - Corner
     - FO4 tpd (ps)
     - Rise / fall (ps)
     - Cin per fin (fF)
     - Balanced p/n
     - 2/2 inverter (ps/fF)
   * - lvt
     - tt
     - 6.96
     - 7.04 / 6.87
     - 0.059
     - 1.29
     - 4.82
   * - lvt
     - ss
     - 8.86
     - 8.84 / 8.88
     - 0.052
     - 0.98
     - 6.92
   * - lvt
     - ff
     - 5.98
     - 6.09 / 5.87
     - 0.070
     - 1.39
     - 3.54
   * - slvt
     - tt
     - 6.17
     - 6.35 / 5.99
     - 0.063
     - 1.23
     - 4.23
   * - slvt
     - ss
     - 7.63
     - 7.75 / 7.50
     - 0.056
     - 1.12
     - 5.95
   * - slvt
     - ff
     - 5.47
     - 5.63 / 5.30
     - 0.075
     - 1.24
     - 3.17

Equal fin counts give the least mean FO4 delay at every corner, and the balanced ratio costs at most 2% of it. n/n inverters are therefore the default, and the balanced ratio matters only where rise and fall delay must match. The switching capacitance per fin rises with VDD and falls at ss, so loads must be taken from the row of the corner being checked.
