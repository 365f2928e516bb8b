Device tables
=============

``gimfo lut`` characterises the kit's core devices sg13_lv_nmos and sg13_lv_pmos in ngspice and keeps the results as tables for the sizing step. Each table holds one device at one length, one MOS corner and one temperature, swept over the gate, drain and body voltages. A device of one 2 µm finger is simulated, and every current, conductance, capacitance and noise density is stored per µm of width.

::

    gimfo lut --device sg13_lv_nmos,sg13_lv_pmos --L 0.13,0.26,0.5,1.0 --corners mos_tt,mos_ss,mos_ff

The temperatures default to 0, 27 and 85 °C, so the default set holds 72 tables. ``make`` builds them into build/lut and writes plots of g_m/I_D against I_D/W, f_T and the intrinsic gain g_m/g_ds for each length into build/lut/plots/ (``--plot``). The plot of sg13_lv_pmos is written last and stands for the tables in the Makefile, so ``make`` runs ``gimfo lut`` again only when gimfo/lut.py, gimfo/tables.py, gimfo/spice.py or gimfo/kit.py is newer than that plot.

``gimfo lut`` checks the whole request before the first run. It stops with one line naming the option when a device or corner is unknown, a length is outside the models' range or off the kit's 5 nm grid, a temperature is outside −55 to 175 °C, ``--out`` is a file or lies below one, ``--jobs`` is below 1, or the kit lacks one of the model files that the tables are built from. While the runs go on, it counts the finished ngspice runs on stderr.

Sweeps
------

Each table takes four ngspice runs, one for each body bias. Every run has its own folder in build/lut/runs/DEVICE/L_CORNER_TEMP, named for its body bias, with the kit's .spiceinit beside the deck, PDK=ihp-sg13g2 in its environment, one ``.lib cornerMOSlv.lib CORNER`` load and one ngspice thread. A run is a single nested DC sweep of the gate and drain voltages, and it saves the PSP operating-point values of the device at every point. The runs go to a process pool with one worker for each core that the process may use (``--jobs``), and the four sweeps of a table are put together in the parent process.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
   * - V_GS
     - 0 to 1.2 V in 10 mV steps
   * - V_DS
     - 0 to 1.2 V in 25 mV steps
   * - V_SB
     - 0, 0.2, 0.4 and 0.6 V

A PMOS is swept with every voltage negated, and its table holds magnitudes (V_SG, V_SD, V_BS) under the same names.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Unit
     - PSP operating-point values
   * - id
     - A/µm
     - ids
   * - gm, gds, gmb
     - S/µm
     - gm, gds, gmb
   * - cgg
     - F/µm
     - cgg + cgsol + cgdol, the gate capacitance with both overlaps
   * - cgd
     - F/µm
     - cgd + cgdol
   * - cdd
     - F/µm
     - cdd + cgdol + cjd, the drain capacitance with its junction
   * - vth, vdsat
     - V
     - vth, vdss
   * - sid
     - A²/(Hz·µm)
     - sid, the thermal drain-current noise
   * - sfl
     - A²/µm
     - sfl, the flicker drain-current noise density at 1 Hz

The overlap capacitances are counted in cgg because at L = 0.13 µm they are larger than the intrinsic gate capacitance, and f_T without them would be about four times too high.

Files
-----

A table is written to build/lut/DEVICE/L_CORNER_TEMP.npz, for example build/lut/sg13_lv_pmos/0.26_mos_ff_85.npz. It is first written under the name with .part added and renamed when whole, so an interrupted build leaves no file that reads as a table. Its header records the kit (the release name of its technology file and a hash of the MOS model files and the PSP model), the device, length, corner, temperature and the grid. ``gimfo lut`` keeps a table whose header matches and builds it again otherwise. The lookup refuses a table whose header does not match, and names the ``gimfo lut`` command that builds a missing one.

A table's run folder is removed once the table is written and read back with a matching header and arrays of the expected shapes, and build/lut/runs goes when it is empty. The default set would otherwise leave about 740 MB there. A run folder found beside a table that is kept is checked and removed in the same way. When a run fails, the run folder of its table stays and the error names the deck and the log. The other tables of the build are still written, so a later ``gimfo lut`` runs only the missing ones.

Lookup
------

gimfo/tables.py serves the later steps. It loads one device at one corner over the lengths and temperatures asked for, and interpolates linearly in temperature, length, V_SB, V_GS and V_DS. It refuses a point outside the tables. It gives g_m/I_D, g_ds/I_D, g_mb/g_m, I_D/W, f_T = g_m/(2π·C_gg), the drain-current noise density S_id + S_fl/f at any frequency, and the gate voltage at which g_m/I_D falls to a given value.

Cross-checks
------------

tests/test_lut.py builds tables for both devices at two lengths at mos_tt and 27 °C, and holds them against separate ngspice runs of one device at the same bias. g_m and g_ds are taken there from differences of operating points 1 mV apart and C_gg from the gate current of an AC run at 1 MHz, so the check does not read the same operating-point values as the tables. On the grid the tables agree within 1 % for I_D and g_m and 2 % for g_ds and f_T. Between grid points (V_GS 0.555 V, V_DS 0.5125 V, V_SB 0.1 V) the limits are 3 % and 6 %. The noise density at 10 MHz is held within 3 % of a .noise run of the same device, with the drain current sensed by a current-controlled voltage source. At L = 0.13 µm flicker noise is still about half of the total there.

Speed
-----

benchmarks/lut_speed.py times the default grid, and for one device and length the same V_GS by V_DS plane run once as one DC sweep and once with one bias point for each ngspice call.

On 2 workers (``taskset -c 0,1 python benchmarks/lut_speed.py --jobs 2``) the default grid of 288 sweeps took 49.9 s. For sg13_lv_nmos at L = 0.13 µm, mos_tt, 27 °C and V_SB = 0, the plane of 5929 bias points took 0.42 s as one sweep and 347 s with one bias point per ngspice call, a ratio of 833.

ngspice starts a second OpenMP thread even when one thread is asked for, and with eight runs in parallel its spinning made the pool slower than two runs. Every run therefore sets OMP_THREAD_LIMIT=1 as well as OMP_NUM_THREADS=1.
