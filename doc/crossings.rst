.. ============================================================================
.. crossings.rst   Block benches at the corner crossings
.. ============================================================================

Corner crossings
================

The five corners of the sign-off hold one process corner at one supply and
temperature each. `make crossings` runs the shortest bench of each block
once at four crossings of the ranges of the specification, from
crossings/crossings.toml, outside CI. The runs below were made with
`make crossings` on the tree of commit 443f18e. The margin bench runs
without mismatch.

1. Crossings
------------

The crossings are given in the table below.

============  =======  ===========  ==========  =======  =========
Name          Process  VDD, VDDDRV  VDDML       Temp     Passives
============  =======  ===========  ==========  =======  =========
sf_hot_bcs    sf       1.08 V       1.08 V      85 C     bcs
ff_cold_wcs   ff       1.32 V       1.32 V      0 C      wcs
ml_low        tt       1.32 V       1.08 V      25 C     typical
ml_high       tt       1.08 V       1.32 V      25 C     typical
============  =======  ===========  ==========  =======  =========

2. Results
----------

Each figure is held to the bound of the row of the same name. The word
and replica of the margin bench are extracted; the bias is schematic.

===============  ==========  ==========  ===========  ==========  ==========
Row              Bound       sf_hot_bcs  ff_cold_wcs  ml_low      ml_high
===============  ==========  ==========  ===========  ==========  ==========
sense_margin     >= 50 mV    94.9        122.2        101.9       117.0
ml_compliance    >= 0.6 V    0.728       1.016        0.744       0.998
iref_compliance  >= 0.3 V    0.444       0.697        0.428       0.581
preamp_headroom  >= 50 mV    no value    no value     no value    406.9
===============  ==========  ==========  ===========  ==========  ==========

The preamplifier range bench gave no value at three crossings. At a
common mode of 0.1 V, with 20 mV either way, either the comparator output
did not reach within 20 % of its rail for both signs or a tail current left
its 10 % band, so the bench found no good start of its range and stopped;
its log does not say which of the two. This is a failure at those crossings. It is listed
in signoff/pending and not mended yet; the sense margin at the same
crossings, with the comparator at its real common mode near VREF, is met.
