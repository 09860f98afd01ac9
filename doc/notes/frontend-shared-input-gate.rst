Sub-ADC input switches on the MDAC's input gates
================================================

To cut the transistor count of the stage, the sub-ADC's input switches were
put on the MDAC's bootstrapped input gates (GINP, GINM) and the sub-ADC's
own two gate drivers were removed (18 transistors). The stage testbench at
40 MS/s (schematic, commit 4cd4222, ``signoff sim signoff/kedring.toml
stage --corner CORNER --samples 0 --at fclk=40e6``, folders
/work/runs/cpu/p1_tt, p1_ss_cold and p1_corners) kept every decision and
every row, but the residue error grew at every corner against the
continuous integration of commit eb58340, as the following table shows.
The change of each residue was proportional to the input, about -0.32 mV
per volt at ff_hot, so the input was sampled 0.016 % small. Numerics alone
move a residue of this testbench by at most 0.03 mV at tt and ff_hot and by
0.1 mV at ss_cold, so only the growth at ss_cold is within that spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error, own drivers (mV)
     - Error, shared gates (mV)
   * - tt
     - 0.57
     - 0.66
   * - ss_cold
     - 1.94
     - 2.01
   * - ss_hot
     - 1.25
     - 1.36
   * - ff_cold
     - 0.42
     - 0.54
   * - ff_hot
     - 0.65
     - 0.80

The MDAC's gate driver carries 40 um of switch gate and falls slowly by
design, and the sub-ADC's switches added 8 um and a route. A copy of the
stage deck at ff_hot with the same load hung on the MDAC's gates, but the
sub-ADC still on its own drivers, moved the residues by only a quarter as
much (/work/runs/cpu/diag/e8_ff_hot). A bootstrap capacitor 20 % larger in
the shared drivers took back only an eighth at ff_hot and a fifth at tt
(diag/e6_ff_hot, e6_tt). The rest follows the sub-ADC's switches, which
turn off later on the shared gate. Their reference switches close as PSB
rises, so the plates can pull VINP and VINM towards the references while
the ringamp's auto-zero switches open, the mechanism of the note Sub-ADC
input release kicked the ringamp's auto-zero. This was not probed further.
The sub-ADC keeps its own gate drivers (commit 9d754c1).
