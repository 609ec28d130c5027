Real-number model
=================

model/puf_model.sv models the macro for whole reads and key statistics. It sees the same controls as the
analog top (EN, RNG, SEL, SPLIT, CHOP, YRST, COMP, STROBE) and returns BIT, so puf_seq runs around it
unchanged. Each pair k has an offset P_k, the gate difference that balances it with an ideal load (first
device minus second, close to its threshold difference). At STROBE the model takes

    BIT = 1 when P_k - R + n < 0

where R is the residual of the load stage at the input and n is a Gaussian noise sample of NOISE_RMS.
A pair whose first device has the higher threshold reads as 0, as in the transistors.

Residual
--------

The model keeps one state, the error e of VOFF against the value that the last compensation converged to.

- While COMP is high and VY is released from its reset, e decays with TAU_LOOP.
- When COMP falls, the hold gate adds Q_INJ / C_HOLD.
- At SEL the two hold capacitors share their charge and add V_SHARE.
- From SEL to STROBE the gate leaks I_LEAK_UP or I_LEAK_DOWN into C_hold, scaled by VY's expected swing
  (GAIN times the pair's distance from its balance, up to V_RAIL), so a pair near its balance leaks
  nothing.
- A VY reset shares K_RESET of VY's swing with VOFF.

The residual at STROBE is

    R = V_SPLIT - R_AUX (integral of e - VREF_MOVE from COMP falling to STROBE) / t_int
        + V_KICK / GAIN + V_LATCH / GAIN

where t_int runs from SEL to STROBE. The held error enters with a minus sign because a higher VOFF draws
more current from X2 through the aux pair, which acts as a negative input. Errors held on C_hold act from
COMP falling, so the integral weights them by the hold time over the integration time.

Parameters
----------

The model bench (benches/model.py, bench ``model``) measures every parameter in the same netlist and run as
the transistor residual of the same sample, from a branch in which pairs 0 and 1 have both devices at
their mean threshold shift. It runs one comparison at zero input and one with VY sent to each rail.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
   * - R_AUX
     - gm of the aux pair's VOFF side before COMP falls over gm of the selected pair device at STROBE
   * - TAU_LOOP
     - C_HOLD over the aux pair's gm
   * - C_HOLD
     - the drawn MIM capacitor on VOFF times the kit's 2 fF/um2
   * - Q_INJ
     - VOFF's step from 20 ns before to 100 ns after COMP falls, times C_HOLD
   * - V_SHARE
     - VOFF's change from 20 ns before SEL to a tenth of a cycle after
   * - I_LEAK_UP, I_LEAK_DOWN
     - VOFF's slope over the comparison with VY at each rail, times C_HOLD
   * - K_RESET, V_RAIL
     - VOFF's move over the next bit's VY reset against VY's own, and VY's distance from VREF at STROBE
   * - VREF_MOVE
     - VREF's move from COMP falling to STROBE
   * - V_KICK
     - VY - VOFF's move over the first tenth of a cycle after SEL
   * - GAIN
     - the slope of VY - VOFF at STROBE against the input, from the residual search
   * - V_SPLIT
     - the zero-input comparison's VY - VOFF over GAIN, less the held and handover terms that the model
       computes for it

V_SPLIT is the static error of the load in comparison: the splitter's split error left after the chop,
and the change of the load's operating point from the splitter to the pair. Because it is taken from the
zero-input comparison, the model's bit 0 repeats that comparison in linear form, and the agreement row
tests the linearisation, the later bits' state equations and the rail leakage. V_LATCH is not measured by
the model bench, because the transistor residual is read at VY = VOFF without the latch (DR7 puts the
latch below 1 uV at the input).

The bench then runs puf_seq around puf_model in Icarus for bit 0 and bit 1, once with pair 0 sending VY to
each rail, and prints model_offset_mv beside the transistors' offset_mv and their largest difference,
agreement_mv. Pair 1 sits at its balance in the model, as it does in the transistor search.

Key statistics
--------------

benches/model_stats.py (bench ``model_stats``) reads 2000 keys of the fast range with the model. Its
parameters come from the same characterisation at the run's corner, with GAIN from a second comparison
at 0.2 mV. Pair offsets are drawn with sigma = sqrt(2) times the kit's threshold sigma for a minimum
nfet_01v8 on its tt mismatch section (100 instances). The input-referred noise comes from ``.noise`` of
the transistors held in compensation with pair 0 selected, weighted by sinc^2(f t_int) for the
integration from SEL to STROBE, from 1 Hz (re-reads within about a second) to 100 MHz. ngspice has no
periodic noise analysis and its devices are silent in transient, so the instability figure is an
estimate: the share of bits whose |P_k - R| is under three times that noise.
