.. Written by model/sweep.py (make model-sweep) from the parameters of one model bench run at tt.

Parameters
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - S_UP
     - 11.8798
   * - S_DOWN
     - 11.8829
   * - VT_INC
     - 18.3189
   * - VT_DEC
     - 18.319
   * - GAIN
     - 0.750485
   * - DELTA
     - 8.96087
   * - DELTA_TEST
     - 0.613362
   * - TD_STEP
     - 3.80855
   * - TD_RAMP
     - 4.73589
   * - NOISE
     - 0.445567
   * - SEED
     - 1

SNDR against input level, 500 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - level (dBFS)
     - SNDR (dB)
     - delay (ns)
   * - -40
     - 27.3
     - 3.64
   * - -30
     - 37.3
     - 3.75
   * - -20
     - 47.3
     - 3.79
   * - -10
     - 57.0
     - 3.80
   * - -6
     - 60.6
     - 3.80
   * - -3
     - 63.0
     - 3.81
   * - -1
     - 64.4
     - 3.81
   * - 0
     - 65.0
     - 3.81

SNDR against frequency, -1 dBFS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - frequency (MHz)
     - SNDR (dB)
     - delay (ns)
   * - 0.2
     - 64.4
     - 3.72
   * - 0.3
     - 65.4
     - 3.83
   * - 0.5
     - 64.4
     - 3.81
   * - 0.7
     - 64.1
     - 3.80
   * - 1
     - 62.5
     - 3.80
   * - 1.4
     - 58.6
     - 3.81
   * - 2
     - 53.4
     - 3.82

Time step, 500 kHz at -1 dBFS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - STEP (ns)
     - SNDR (dB)
     - CPU time (s)
   * - 0.1
     - 64.4042
     - 5.4
   * - 0.05
     - 64.4043
     - 15.4
   * - 0.025
     - 64.4039
     - 28.3

Threshold dither, 500 kHz at -1 dBFS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - NOISE (mV)
     - SNDR (dB)
   * - 0.446
     - 64.4
   * - 0
     - 70.0
