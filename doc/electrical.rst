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
     - -2.63
     - -0.41 / -0.84 / -0.77
     - +1.74
     - %
     - ext
     - CI: calibrated
   * - Cutoff error after calibration, mismatch
     - 6 samples a corner and setting, iref 1 nA
     - -4.24
     - 
     - +1.79
     - %
     - ext
     - CI: calibrated
   * - Cutoff error after calibration, mismatch
     - 30 samples at tt, ss, ff and 17 at fs, 150 Hz
     - -4.74
     - -0.37 mean
     - +2.79
     - %
     - ext
     - make records
   * - Passband ripple
     - nominal, every setting
     - 0.58
     - 0.58 (150 Hz)
     - 0.80
     - dB
     - ext
     - CI: calibrated
   * - Output noise / passband gain, 1 Hz to 10 kHz
     - 150 Hz
     - 50.2
     - 55.9
     - 63.7
     - uVrms
     - ext
     - CI: noise
   * - THD, 15 mV peak at 50 Hz
     - 150 Hz
     - 0.23
     - 0.30
     - 0.34
     - %
     - ext
     - CI: thd
   * - Dynamic range, 1% THD over the noise
     - 150 Hz, the model, whose THD reads 2.3 times below the transistors'
     - 58.3
     - 58.6
     - 60.3
     - dB
     - model
     - CI: model
   * - Input for 1% THD at fsel / 3
     - 150 Hz, the model, whose THD reads 2.3 times below the transistors'
     - 45
     - 52
     - 70
     - mV peak
     - model
     - CI: model
   * - Input for 1% THD at fsel / 3, the transistors' THD at 15 mV scaled as
       the square of the input
     - 150 Hz
     - 25.7
     - 27.4
     - 31.3
     - mV peak
     - ext
     - CI: thd
   * - Power, oscillator off
     - 150 Hz, 1.0 V, 27 C. ligaf_cal on dvdd is not counted. It has no clock
       gate, so its flip-flops draw power whenever clk runs, also after
       cal_done.
     - 10.54
     - 11.43
     - 12.50
     - nW
     - ext
     - CI: power
   * - Calibration time, cal_en to cal_done
     - 50 Hz
     - 69.9
     - 69.9
     - 71.1
     - ms
     - model
     - CI: model
   * - Calibration time, power-up to cal_done
     - 150 Hz, iref 0.75 nA
     - 
     - 69.5
     - 
     - ms
     - ext
     - CI: whole_cal
   * - Whole circuit and logic, cutoff error
     - 150 Hz, iref 0.75 nA, code 137
     - 
     - -0.63
     - 
     - %
     - ext
     - CI: whole_cal
   * - Model's cutoff against the transistors'
     - nominal, every setting
     - -0.06
     - +0.04 (150 Hz)
     - +0.17
     - %
     - model, ext
     - CI: calibrated
   * - CMFB phase margin, lowest of both loops and every setting
     - codes 62, 100, 178
     - 55.5
     - 59.4
     - 63.2
     - deg
     - ext
     - CI: cmfb
   * - Oscillator first period over a steady one
     - 150 Hz
     - 1.00
     - 1.01
     - 1.01
     - 
     - ext
     - CI: osc
   * - Oscillator ramp start against its bank's reset level
     - 150 Hz, both banks
     - 0.045
     - 0.067
     - 0.093
     - mV
     - ext
     - CI: osc
   * - ECG record against an ideal Chebyshev
     - code 104, 150 Hz
     - 0.29
     - 0.29
     - 0.39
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
     - 15260 / 0.095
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
