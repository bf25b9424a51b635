CPU time of the benches
=======================

Each bench must stay under 60 s of CPU at one corner on one thread. The times below are the user and system time of ``signoff sim signoff/lna.toml BENCH --corner tt --samples 0``, the simulator and post script included, run one bench at a time on commit 4e78b4e (the gain-step core and the tracking sense, with the follower boost), while one other simulation ran on the same 8-core machine. On an idle machine the same commands took about 0.6 of these times (the ac bench took 8.5 s alone against 14 s here), so the figures are an upper bound that depends on the load.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU (s)
     - time points or runs
   * - ac, lowgain_ac, noise, lowgain_noise, supply, testbus, stability, loops
     - 12 to 17 each
     - small-signal runs
   * - stress, logic, flow
     - under 3 each
     - one operating point, Icarus, the routed decoder's timing
   * - power
     - 24
     - 2800
   * - powerdown
     - 37
     - 4020 and 1220
   * - startup
     - 42
     - 9000 and 800
   * - modes
     - 46
     - about 12,200
   * - compression
     - 66
     - eight runs of 2560
   * - lowgain_compression
     - 73
     - eight runs of 2560
   * - wake
     - 74
     - about 24,000
   * - gain_settling
     - 89
     - two runs of about 12,000
   * - detector
     - 90
     - law sweep and a 200 ns tone
   * - model
     - 91
     - the ac, noise, compression and supply decks twice, and the fit
   * - brownout (a record, outside CI)
     - 77
     - sixteen dips of 1400 to 2400
   * - system
     - 340
     - 101,400

Under this load the system bench is far over its budget (note on the whole-circuit bench's CPU time), and model, detector, gain_settling, wake, lowgain_compression and compression are over it by up to half. Their cost lies in the devices evaluated at each time point, which include the core's 35 cascode fingers, its two switches and line capacitors, and the routed decoder's extracted kit cells. CI runs the corners and benches in parallel, and its run time is given in the datasheet's section Sign-off.

The tester bench, added with the test bus's buffer, took 37 to 40 s of CPU at each corner (``signoff sim signoff/lna.toml tester --corner C`` on commit 0940982 of the test bus's branch, the test bus extracted, one other simulation beside it), about 10,000 time points. The detector bench took 62 s at tt on the same run, now that it reads its shift through the buffer.
