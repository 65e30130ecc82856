.. ============================================================================
.. crossed_corners.rst  Receiver benches at the crossed corners
.. ============================================================================

SAVOR crossed corners
=====================

1. Corners
----------

The locked corners pair slow devices with -40 C, 1.62 V and high resistors and
capacitors, and fast devices with 85 C, 1.98 V and low ones. The six corners
below cross supply, temperature and passives against those pairs inside the
specified ranges (1.62 to 1.98 V, -40 to 85 C). They are kept in
signoff/outside/savor_crossed.toml, which CI does not run, and ``make
crossed`` runs them. They were run twice: on the first circuit's schematic
before the core was drawn, and again on the extracted core. Directivity ran
a third time once the bridge was centred.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_high_passives
     - ff
     - 1.98 V
     - 85 C
     - high
   * - tt_cold_low_passives
     - tt
     - 1.8 V
     - -40 C
     - low
   * - tt_hot_high_passives
     - tt
     - 1.8 V
     - 85 C
     - high

The directivity, termination, stability and leakage benches are the shortest
benches of the coupler and buffer, the termination switch, the IF amplifier
with the bias block, and the mixer with the LO driver, and they ran at every
crossing. The chain and compression benches ran at ss_cold_low_passives and
ff_hot_low_supply. Both keep the 1.62 V supply, where the buffer and the mixer
have the least headroom, and move the passives (slow devices) or the devices'
temperature (fast devices) away from the locked corner that was worst for
compression (ss_cold) and for conversion gain (ff_hot).

2. Results on the schematic
---------------------------

Every figure below comes from the schematic, with junction areas and estimated
wire loads and no drawn block, simulated by ``make crossed`` in a clean export
of commit 3ea51a8 (the first circuit). The first command took 2.8 minutes of
wall time and 5.2 CPU minutes, and the second 11.1 minutes and 21.4 CPU
minutes, two runs at a time. No row failed at any crossing, so nothing was
mended and no case was added to the project's own configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Directivity (dB, at least 20)
     - Return loss (dB, at least 15)
     - DM margin (deg, at least 45)
     - CM margin (deg, at least 45)
     - LO leakage (dBm, at most -45)
   * - ss_cold_high_supply
     - 24.19
     - 36.12
     - 69.09
     - 61.38
     - -109.27
   * - ff_hot_low_supply
     - 25.02
     - 41.33
     - 64.36
     - 50.62
     - -112.45
   * - ss_cold_low_passives
     - 21.21
     - 27.17
     - 60.49
     - 46.55
     - -122.27
   * - ff_hot_high_passives
     - 20.94
     - 28.46
     - 68.36
     - 60.84
     - -118.46
   * - tt_cold_low_passives
     - 21.32
     - 20.94
     - 59.42
     - 51.07
     - -116.71
   * - tt_hot_high_passives
     - 21.03
     - 23.42
     - 67.61
     - 59.61
     - -105.64

The chain and compression benches gave the figures below, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Corrected error (at most 0.02)
     - Conversion gain (dB, at least 8)
     - P1dB, short and open (dBm, at least -6)
     - Supply power (mW)
   * - ss_cold_low_passives
     - 0.00036
     - 15.85
     - 3.16 and -4.71
     - 13.05
   * - ff_hot_low_supply
     - 0.00032
     - 13.89
     - 3.49 and -4.66
     - 16.73

Directivity is the thinnest figure. At the four corners that cross the
resistors against temperature it lies 0.9 to 1.3 dB above the limit, close to
the 21.4 and 21.5 dB that the ideal bridge gives at the two passive
crossings, because an untrimmed bridge balanced at 51 ohm cannot stay
centred when the resistors and their temperature coefficient move apart. The
common-mode phase margin at ss_cold_low_passives (46.6 deg) is the other thin
one.

3. Results on the extracted core
--------------------------------

The same two commands ran again at commit 3659f61, with the configuration
now simulating the four drawn blocks from their extracted netlists (fingers
merged, as in signoff/savor.toml) and the LO driver, IF amplifier and bias
block on the schematic. The run took 8.5 minutes of wall time and 26.8 CPU
minutes, four runs at a time. No row failed at any crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Directivity (dB, at least 20)
     - Return loss (dB, at least 15)
     - DM margin (deg, at least 45)
     - CM margin (deg, at least 45)
     - LO leakage (dBm, at most -45)
   * - ss_cold_high_supply
     - 24.11
     - 36.03
     - 69.13
     - 61.38
     - -109.54
   * - ff_hot_low_supply
     - 25.14
     - 40.84
     - 64.42
     - 50.59
     - -112.69
   * - ss_cold_low_passives
     - 21.30
     - 27.16
     - 60.55
     - 46.54
     - -120.51
   * - ff_hot_high_passives
     - 20.89
     - 28.44
     - 68.40
     - 60.83
     - -125.79
   * - tt_cold_low_passives
     - 21.40
     - 20.93
     - 59.47
     - 51.06
     - -115.94
   * - tt_hot_high_passives
     - 20.98
     - 23.42
     - 67.65
     - 59.60
     - -105.86

The chain and compression benches gave the figures below, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Corrected error (at most 0.02)
     - Conversion gain (dB, at least 8)
     - P1dB, short and open (dBm, at least -6)
     - Supply power (mW)
   * - ss_cold_low_passives
     - 0.00032
     - 15.54
     - 3.15 and -4.73
     - 13.02
   * - ff_hot_low_supply
     - 0.00037
     - 13.56
     - 3.56 and -4.63
     - 16.70

Directivity at ff_hot_high_passives is the thinnest figure, 0.89 dB above
the limit, with the bridge balanced at 51 ohm. Section 4 gives directivity
with the bridge centred, and with the coupler's wiring counted.

4. Directivity with the centred bridge
--------------------------------------

The Rref units were then shortened so that ss_cold and ff_hot read alike on
the extracted coupler, which puts the balance at about 50.6 ohm. Every arm
unit was shortened by the same 50 nm, so the ratio of Rref to Rb, and with it
the coupler's coupling at tt, stayed where it was (-3.498 dB against at least
-3.5 dB). The buffer was then redrawn for its currents. The directivity bench
ran on that tree (commit 9553079) with the four core blocks extracted and the
LO driver, IF amplifier and bias block on the schematic::

    signoff sim signoff/outside/savor_crossed.toml directivity -j 3 --samples 0 \
        --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives,tt_cold_low_passives,tt_hot_high_passives

On the same tree ``signoff sim signoff/savor.toml directivity --corner
tt,ss_cold,ff_hot`` gives 43.25, 24.68 and 24.47 dB at tt, ss_cold and
ff_hot, against 39.15, 24.11 and 25.14 dB at the 51 ohm balance.

Extraction gives capacitance only. For the last column the coupler's
estimated wiring (layout/coupler_wires.py) is put in series with its units,
0.526 ohm in each of Ra and Rb and 0.318 ohm in the Rref arm, which is the
estimate's shift of the balance. The metal keeps its tt value at every
corner. ``python3 layout/coupler_wires.py EXTRACTED OUT`` writes that netlist
from the extracted coupler (``signoff extract signoff/savor_coupler.toml
savor_coupler``), and the same commands ran on copies of the two
configurations that take it as the coupler's extracted netlist. With it the
locked corners read 39.87, 24.24 and 25.01 dB.

The table gives directivity in dB against the limit of 20 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Balanced at 51 ohm, section 3
     - Centred, extracted
     - Centred, estimated wiring added
   * - ss_cold_high_supply
     - 24.11
     - 24.68
     - 24.24
   * - ff_hot_low_supply
     - 25.14
     - 24.48
     - 25.02
   * - ss_cold_low_passives
     - 21.30
     - 20.86
     - 21.22
   * - ff_hot_high_passives
     - 20.89
     - 21.27
     - 20.98
   * - tt_cold_low_passives
     - 21.40
     - 20.96
     - 21.33
   * - tt_hot_high_passives
     - 20.98
     - 21.36
     - 21.07

The crossings of the resistors against temperature stay between 20.8 and
21.4 dB, because centring moves the balance by about 0.4 ohm, far less than
the resistors move there. On the extracted core the thinnest is now
ss_cold_low_passives, 0.86 dB above the limit. The estimated wiring raises
the balance by 0.32 ohm and undoes most of the centring, so with it
ff_hot_high_passives is again the thinnest, at 20.98 dB. The supply
crossings follow the locked corner whose resistors and temperature they
share.

5. LO leakage over mismatch
---------------------------

The schematic of the mixer and LO driver is symmetric, so LO leakage at the
test port comes only from mismatch. ``make leakage-seeds`` ran the leakage
bench on five fixed mismatch seeds at tt, once, outside CI, in the same
export of commit 3ea51a8 (signoff/outside/savor_leakage_seeds.toml). The
worst seed gave -107.05 dBm (sample 1), and the five ranged from -111.72 to
-107.05 dBm, against the specification's -45 dBm and the stretch -55 dBm.
These are schematic figures. The receiver's top level is not drawn, so
coupling between blocks through wiring and substrate is in none of them.
