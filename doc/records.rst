Model records
=============

These records take the real-number model of the converter
(``model/kowtr_model.sv``) over inputs that are too long or too many for CI on
transistors. Every figure here comes from the model with the parameters that the
model bench fitted at tt (``model/kowtr_model_fit_tt.svh``). None comes from the
schematic or an extracted layout. The records are made by

    make model-records

which runs ``tools/records.py``, writes ``doc/records/model_records.csv`` and
draws the two plots below in about one CPU minute.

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
peak it reads -1.56 % against the bench's -1.68 %, because the loop has not
fully settled 20 us after enable.

A row is marked as a miss against these limits of the specification:

- 2 % at 16 MHz and 20 uA peak, the typical-corner limit
- 6 % at 5 uA peak, which we apply across the 4 to 24 MHz band
- 4 % elsewhere from 4 to 24 MHz and 5 to 20 uA peak
- 5 % for a pulse train of crest factor up to 3, the stretch limit

Outside these ranges a row has no limit and is marked as such.

Note that the model reads 2.6 points above the converter at tt (model -1.68 %,
transistors -4.26 % at 16 MHz and 20 uA peak, with the squarer and the feedback
mirror extracted), so its agreement row is unmet and these records are
optimistic by about that much at the main point. The squarer
law is fitted from 5 to 20 uA peak, so every point outside that range is an
extrapolation.

Amplitude
---------

Sine inputs, error in %.

=========  =========  ==========  ==========  =========
Peak (uA)  4 MHz (%)  16 MHz (%)  24 MHz (%)  Limit (%)
=========  =========  ==========  ==========  =========
1          +245.58    +245.57     +245.56     none
2          +74.76     +74.75      +74.73      none
3          +18.64     +18.61      +18.59      none
5          -0.16      -0.44       -0.82       6
7          +0.86      +0.58       +0.21       4
10         +1.04      +0.77       +0.40       4
14         +0.37      +0.10       -0.25       4
20         -1.30      -1.56       -1.89       4
25         -2.92      -3.16       -3.48       none
30         -4.60      -4.84       -5.15       none
=========  =========  ==========  ==========  =========

.. image:: plots/model_error_amplitude.png

Below 5 uA peak the linear floor of the filter holds IF near 0.15 uA, so the
output stays near 2.4 uA and the error reaches +246 % at 1 uA peak. Above 20 uA
peak the error falls along the fitted slope of the law gain to -5.2 % at 30 uA
and 24 MHz.

Frequency
---------

Sine inputs, error in %. The limit is given for 5 uA and 20 uA peak.

===============  =============  ==============  =========
Frequency (MHz)  5 uA peak (%)  20 uA peak (%)  Limit (%)
===============  =============  ==============  =========
1                -0.13          -1.28           none
2                -0.14          -1.29           none
4                -0.16          -1.30           6 / 4
8                -0.21          -1.35           6 / 4
12               -0.31          -1.44           6 / 4
16               -0.44          -1.56           6 / 2
20               -0.61          -1.71           6 / 4
24               -0.82          -1.89           6 / 4
32               -1.35          -2.36           none
40               -2.01          -2.95           none
50               -3.02          -3.85           none
===============  =============  ==============  =========

.. image:: plots/model_error_frequency.png

At 20 uA peak the 24 MHz output is 0.60 % below the 4 MHz output, against the
5 % that the specification allows. The fall with frequency is the input pole,
fitted at 207 MHz.

Crest factor
------------

Pulse trains of 20 uA peak at 4 MHz.

============  ========  ========  ===========  =============  =========
Crest factor  Measured  RMS (uA)  Output (uA)  Error (%)      Limit (%)
============  ========  ========  ===========  =============  =========
1             1.005     19.89     19.06        -4.22          5
1.5           1.509     13.25     13.09        -1.23          5
2             2.021     9.89      9.87         -0.22          5
2.5           2.542     7.87      7.28         -7.50 (miss)   5
3             3.074     6.51      5.10         -21.64 (miss)  5
3.5           3.619     5.53      3.72         -32.68         none
4             4.181     4.78      2.80         -41.42         none
============  ========  ========  ===========  =============  =========

The model misses at crest factors 2.5 and 3. Once X passes 4*IB in magnitude
the loop rectifies instead of squaring, which limits the crest factor to
sqrt(2*r) = 2. On transistors (squarer and feedback mirror extracted) the
crest-factor bench reads -48.7 % at crest factor 3, so the model's -21.6 % is
optimistic there as well. The square wave (crest factor 1)
reads -4.2 % because its RMS of 19.9 uA lies between those of sines of 25 and
30 uA peak, which read -2.9 and -4.6 % at 4 MHz.

Chop clock
----------

16 MHz sine, error in %.

==============  =============  ==============  =========
chop_clk (MHz)  5 uA peak (%)  20 uA peak (%)  Limit (%)
==============  =============  ==============  =========
1               -0.30          -1.44           6 / 2
1.25            -0.33          -1.47           6 / 2
1.5             -0.37          -1.50           6 / 2
1.75            -0.41          -1.53           6 / 2
2               -0.44          -1.56           6 / 2
==============  =============  ==============  =========

The error moves by 0.12 points from 1 to 2 MHz at 20 uA peak. The model loses a
fixed time's worth of the mean isq at each chop_clk edge, so the loss grows with
the chop frequency.
