Design review of the plan
=========================

Before design work, reviewers who had only the requirements and the plan worked concrete failing
cases through the plan by hand. The first round found DR1 to DR10;
a second reading of the plan found three more cases (R1 to R3). Every fix below is in the design
(R1 has none yet), and
each case has a bench in ``signoff/pga.toml`` or, where the part is not built yet, stands in
``signoff/pending``. The results of those runs are in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR1
     - The boost network peaks 1.0 to 1.2 dB once the FOA's second pole and the capacitance at X are
       counted (20 dB, full setting, Cpn 0.5 pF, p2 75 MHz, Cx 0.1 pF).
     - high
     - Sized with the fourth-order nodal model, p2 above 150 MHz, Cx under 0.15 pF, a lead capacitor
       Cb = 0.585 Cx from X to each output, Cc and Cpn codes from a table of gain code and section count.
     - ac_full at every corner; ``make wires`` (wire loads x0.5, x1, x2); scripts/cpn_table.py
   * - DR2
     - Mid-rail CMOS switches barely conduct at ss_cold (NMOS threshold 0.58 to 0.67 V at 0.54 V).
     - high
     - Long-channel switches sized against the ss_cold budgets, Cpn per side to vss behind bottom-plate
       NMOS switches, the Cc switch on the first-stage side.
     - switch_ron (rows sense_ron, entry_ron) at every corner
   * - DR3
     - The narrow offset path's subthreshold MOS resistors distort at full output swing.
     - high
     - An rppd/MIM pre-filter ahead of the MOS resistors in the narrow path.
     - hd3 with the loop on and held in reset (row hd3_loop)
   * - DR4
     - A degenerated pair without NMOS cascodes leaves R_P at 0.2 to 0.4 MOhm, and the gain is no
       resistor ratio (0.47 dB slope across codes).
     - high
     - Cascoded OTA with R_P of 2 MOhm or more at every corner; FOA A0 of 60 dB. The telescopic OTA of
       the plan compressed while P swung at 20 dB, so the first cut is a folded cascode with a
       gain-boosted NMOS cascode.
     - ota_rout (row ota_rout), gain at every corner
   * - DR5
     - The offset loop cannot reach its correction range with Gm/Gm_dc = 16 at 1.08 V.
     - high
     - Gm_dc of 80 uS, degenerated; correction range of +-50 mV at the input.
     - offset_range (row offset_range); offset_in with +-20 mV over 30 mismatch samples
   * - DR6
     - Off FOA sections keep their second-stage gates on the shared node and pin the output to a rail
       (sec = 0001).
     - high
     - An off section's second-stage gate is parted from the shared node and tied off; one CMFB holds
       every single-section setting.
     - cm_sections (row cm_sections); ac_min
   * - DR7
     - The settling timeline has no margin at the slow corners: the wide window opens before power-up
       ends.
     - medium
     - The integrator is held in reset for 32 clocks after enable, then the wide phase runs for
       wide_cnt clocks (default 160); a gain step restarts it.
     - settle at every corner, printing the residual at the hand-over
   * - DR8
     - The noise budget referred the OTA's load and tail noise through gm instead of Gm.
     - medium
     - An honest budget: about 20 nV/rtHz at Gm = 0.5 mS, over the stretch limit of 15; the path to
       13 nV/rtHz (Gm of 1 mS, 0.8 mA) is a trade against current and the 0 dB linear range.
     - noise (contributors per block, and a lone rppd against 4kTR)
   * - DR9
     - A model on the second-order H(s) misses the transistors' bandwidth by 10 to 22%.
     - medium
     - The model uses the fourth-order denominator with parameters from block runs at the same corner.
     - model (row model_bw); not built yet
   * - DR10
     - Narrow-loop transients over 30 mismatch samples at five corners overrun CI's time.
     - medium
     - The offset is taken from the operating point; long sweeps stay make targets.
     - offset; the CI time in the README
   * - R1
     - At 0 dB the output of 0.8 Vpp needs +-0.2 V per side at the input; the pair's sources follow
       and the falling side's tail has no headroom at ss_cold, 1.08 V (input common mode 0.54 V).
     - high
     - None yet: with the input at vdd/2, no pair type of this process leaves the tail 0.1 V at both
       ends of the swing, and the folded branches of the first cut carry 48 uA against the 100 uA
       peak. A raised input common mode, more branch current or a lower Gm at low codes are the
       candidates.
     - hd3 at code 0 (row hd3_code0); open
   * - R2
     - The wide cut-off scales with Rb(k), so at code 2 the wide phase ends with 12.6 mV left and the
       offset needs about 30 us, where 10 us is required.
     - high
     - The wide resistor of the offset loop is a tapped string selected by the gain code, so that the
       wide cut-off stays near 200 kHz on every code.
     - settle, worst of codes 0, 2 and 10 and of either offset sign
   * - R3
     - With the unit section alone at 0 dB, the FOA's class-A output cannot carry the OTA's 100 uA peak.
     - high
     - pga_ctrl keeps a least section count for each gain code (10 units at code 0, one at code 10).
     - hd3 at code 0 with bw = 1 (row hd3_code0_bw1); tests/test_ctrl_wiring.py
