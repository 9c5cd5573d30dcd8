Model records
=============

These records take the real-number model of the converter
(``model/kowtr_model.sv``) over inputs that are too long or too many for CI on
transistors. Every figure here comes from the model with the parameters that the
model bench fitted at tt (``model/kowtr_model_fit_tt.svh``). None comes from the
schematic or an extracted layout. The records are made by

    make model-records

which runs ``tools/records.py``, writes ``doc/records/model_records.csv``, the
tables below (``doc/records/tables.rst``) and the two plots in about one CPU
minute. The tables alone can be rewritten from the CSV, without running the
model, by ``python3 tools/records.py --tables-only``.

Method
------

The model is driven by an ideal current at its pin, and chop_clk is a square
wave at 2 MHz unless the table says otherwise.

- The input is a sine, or an alternating pulse train of 2 ns edges whose width
  at half height is T/(2*CF^2), as in the crest-factor bench. Positive and
  negative pulses alternate, so the mean stays at zero.
- The model is enabled at 0.2 us and the input starts at 0.3 us. The mean of
  iout is taken over the last 4 us of a 40 us run, which holds whole periods of
  every input and chop frequency used.
- The error is the mean output over the RMS of the input in the same window,
  minus 1. The measured crest factor is the peak over that RMS.

The 40 us run is longer than the 23 us of the model bench. At 16 MHz and 20 uA
peak it reads about 0.1 points above the bench, because the loop has not fully
settled 20 us after enable.

A point is marked as a miss against these limits of the specification:

- 2 % at 16 MHz and 20 uA peak, the typical-corner limit
- 6 % at 5 uA peak, which we apply across the 4 to 24 MHz band
- 4 % elsewhere from 4 to 24 MHz and 5 to 20 uA peak
- 5 % for a pulse train of crest factor up to 3, the stretch limit

Outside these ranges a point has no limit. Where the points of one table row
have different limits, the limit column lists them in column order.

Note that the model reads 2.6 points above the converter at tt (model -1.72 %,
transistors -4.26 % at 16 MHz and 20 uA peak, with the squarer and the feedback
mirror extracted), so its agreement row is unmet and these records are
optimistic by about that much at the main point. The squarer law is fitted from
5 to 20 uA peak, so every point outside that range is an extrapolation.

Amplitude
---------

Sine inputs, error in %.

.. include:: records/tables.rst
   :start-after: .. table of the amplitude sweep
   :end-before: .. table of the frequency sweep

.. image:: plots/model_error_amplitude.png

Below 5 uA peak the linear floor of the filter holds IF near 0.15 uA, so the
output stays near 2.4 uA whatever the input, and the error grows quickly as the
input falls. Above 20 uA peak the error falls along the fitted slope of the law
gain.

Frequency
---------

Sine inputs, error in %. The limit is given for 5 uA and 20 uA peak.

.. include:: records/tables.rst
   :start-after: .. table of the frequency sweep
   :end-before: .. table of the crest factor sweep

.. image:: plots/model_error_frequency.png

At 20 uA peak the 24 MHz output is less than 1 % below the 4 MHz output,
against the 5 % that the specification allows. The fall with frequency is the
input pole, fitted at 207 MHz.

Crest factor
------------

Pulse trains of 20 uA peak at 4 MHz.

.. include:: records/tables.rst
   :start-after: .. table of the crest factor sweep
   :end-before: .. table of the chop clock sweep

The model misses the stretch limit above crest factor 2. Once X passes 4*IB in
magnitude the loop rectifies instead of squaring, which limits the crest factor
to sqrt(2*r) = 2. On transistors (squarer and feedback mirror extracted) the
crest-factor bench reads -48.7 % at crest factor 3, so the model is optimistic
there as well. The square wave (crest factor 1) reads below the sines of 20 uA
peak because its RMS lies between those of sines of 25 and 30 uA peak, where
the law gain has already fallen.

Chop clock
----------

16 MHz sine, error in %.

.. include:: records/tables.rst
   :start-after: .. table of the chop clock sweep

The error moves by about a tenth of a point from 1 to 2 MHz at 20 uA peak. The
model loses a fixed time's worth of the mean isq at each chop_clk edge, so the
loss grows with the chop frequency.
