.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source
     - Run
   * - Cutoff error after calibration, 50 / 150 / 300 Hz
     - nominal, iref 0.75 to 1.25 nA
     - -2.76
     - -0.12 / -0.57 / -0.51
     - +3.55
     - %
     - ext
     - CI: calibrated
   * - Cutoff error after calibration, mismatch
     - 6 samples a corner and setting, iref 1 nA
     - -4.48
     - 
     - +4.30
     - %
     - ext
     - CI: calibrated
   * - Cutoff error after calibration, mismatch
     - 30 samples a corner, 150 Hz
     - -4.48
     - -0.39 mean
     - +4.98
     - %
     - ext
     - make records
   * - Passband ripple
     - nominal, every setting
     - 0.62
     - 0.87 (150 Hz)
     - 0.92
     - dB
     - ext
     - CI: calibrated
   * - Output noise / passband gain, 1 Hz to 10 kHz
     - 150 Hz
     - 51.4
     - 57.4
     - 65.4
     - uVrms
     - ext
     - CI: noise
   * - THD, 15 mV peak at 50 Hz
     - 150 Hz
     - 0.23
     - 0.30
     - 0.35
     - %
     - ext
     - CI: thd
   * - Dynamic range, 1% THD over the noise
     - 150 Hz
     - 58.2
     - 58.3
     - 60.7
     - dB
     - model
     - CI: model
   * - Input for 1% THD at fsel / 3
     - 150 Hz
     - 45
     - 51
     - 76
     - mV peak
     - model
     - CI: model
   * - Power, oscillator off
     - 150 Hz, 1.0 V, 27 C
     - 10.64
     - 11.54
     - 12.49
     - nW
     - ext
     - CI: power
   * - Calibration time, cal_en to cal_done
     - 50 Hz
     - 69.2
     - 70.8
     - 72.0
     - ms
     - model
     - CI: model
   * - Calibration time, power-up to cal_done
     - 150 Hz, iref 0.75 nA
     - 
     - 69.4
     - 
     - ms
     - ext
     - CI: whole_cal
   * - Whole circuit and logic, cutoff error
     - 150 Hz, iref 0.75 nA, code 131
     - 
     - -0.70
     - 
     - %
     - ext
     - CI: whole_cal
   * - Model's cutoff against the transistors'
     - nominal, every setting
     - -0.12
     - +0.42 (150 Hz)
     - +1.36
     - %
     - model, ext
     - CI: calibrated
   * - CMFB phase margin, lowest of both loops and every setting
     - codes 62, 100, 178
     - 55.4
     - 59.4
     - 63.3
     - deg
     - ext
     - CI: cmfb
   * - Oscillator first period over a steady one
     - 150 Hz
     - 0.99
     - 1.00
     - 1.00
     - 
     - ext
     - CI: osc
   * - ECG record against an ideal Chebyshev
     - code 100, 150 Hz
     - 0.74
     - 0.83
     - 0.98
     - % rms
     - ext
     - tools/datasheet.py: ecg
   * - Logic bench failures, outputs unknown after reset
     - Icarus, around the model
     - 
     - 0, 0
     - 
     - 
     - model
     - CI: logic_tb
   * - Logic worst setup / hold slack, 5% derate
     - slow and fast corners, routed
     - 
     - 9997.5 / 0.095
     - 
     - ns
     - flow
     - CI: flow
   * - Logic routing violations
     - 
     - 
     - 0
     - 
     - 
     - flow
     - CI: flow
