package pga_ctrl_pkg;

  // gain codes 5 to 10 use string taps 0 to 5 (Rb = 6.32 kOhm * 10^(tap/10));
  // codes 0 to 4 put the -12 dB input attenuator in and reuse taps 1 to 5
  function automatic logic [2:0] tap_for(input logic [3:0] code);
    return (code >= 4'd5) ? 3'(code - 4'd5) : 3'(code + 4'd1);
  endfunction

  function automatic logic att_for(input logic [3:0] code);
    return code < 4'd5;
  endfunction

  // least FOA units for each tap: the class-A outputs sink 11.4 uA a side for
  // each unit, on top of 22.9 uA a side shared by every setting, and 0.8 Vpp
  // differential out needs 0.2 V / Rb(tap) into the feedback plus about 3 uA
  // for the load and the common-mode sense; taps 0, 2, 3 and 4 hold that with
  // 20% margin on the units' own sink. Tap 5 keeps a single unit, the smallest
  // setting (34.3 uA a side against about 13 uA).
  // Tap 1 (codes 0 and 6) takes the 8-unit section: at 1 MHz the FOA's input
  // error is vout * 2 pi f Cc / gm1, and 3 units against their 10 Miller units
  // read -36.8 dBc of HD3 at code 0 (tt) and fell short of 0.8 Vpp at the ss
  // corners (CI run of 1ee9c29); 8 units with 15 Miller units read -47.1 dBc
  // at ss_cold, and the main loop 53.9 deg at ff_cold (CI run of 783b027).
  // Fewer Miller units cost the main loop its margin (docs/failures.md)
  function automatic logic [3:0] min_sections(input logic [2:0] tap);
    case (tap)
      3'd0:    return 4'd4;
      3'd1:    return 4'd8;
      3'd2:    return 4'd3;
      3'd3:    return 4'd2;
      3'd4:    return 4'd2;
      default: return 4'd1;
    endcase
  endfunction

  // bw = 0 keeps the unit section on
  function automatic logic [3:0] sections_for(input logic [2:0] tap, input logic [3:0] bw);
    logic [3:0] wanted;
    logic [3:0] least;
    wanted = (bw == 4'd0) ? 4'd1 : bw;
    least  = min_sections(tap);
    return (wanted > least) ? wanted : least;
  endfunction

  // Miller capacitance and Cpn codes. The Miller array holds cc + 1 units
  // (one always on); cc = units + 6, at most 15: the output stage's second
  // pole falls faster than its share of units because the load (1 pF, the
  // string, the offset loop) is fixed, so few units need many Miller units.
  // One unit takes cc = 3 (4 Miller units): at 1 MHz, 0.8 Vpp out, its first
  // stage must carry the Miller current, and 8 Miller units against one
  // unit's tail slewed (docs/failures.md). Cpn for each tap and section group
  // (1, 2-3, 4-7, 8-14, 15 units); the response's shape depends on the tap
  // alone, since the attenuator only scales the input
  function automatic logic [3:0] miller_for(input logic [3:0] sections);
    if (sections <= 4'd1) return 4'd3;
    return (sections >= 4'd9) ? 4'd15 : sections + 4'd6;
  endfunction

  function automatic logic [7:0] tuning_for(input logic [2:0] tap, input logic [3:0] sections);
    logic [2:0] group;
    logic [7:0] tune;
    if (sections <= 4'd1)       group = 3'd0;
    else if (sections <= 4'd3)  group = 3'd1;
    else if (sections <= 4'd7)  group = 3'd2;
    else if (sections <= 4'd14) group = 3'd3;
    else                        group = 3'd4;
    // {cc, cpn}; cc is replaced by miller_for below. Cpn: from the cpn_search bench on the extracted
    // core at all five corners (docs/cpn_table.md): for each tap and group the widest worst-corner
    // bandwidth whose peaking stays under 0.8 dB (0.6 dB at tap 5, 15 units) at every corner and both
    // ends of the group, or else the least peaking. Taps 0 to 4 come from the whole search on the
    // earlier core (4e2b68a), tap 5 from its part of the search on the present core; tap 5 at one
    // unit peaks 1.27 dB at ff_hot even with Cpn 0, the least (docs/failures.md)
    case ({tap, group})
      {3'd0, 3'd2}: tune = {4'd10, 4'd0};
      {3'd0, 3'd3}: tune = {4'd7, 4'd8};
      {3'd0, 3'd4}: tune = {4'd14, 4'd8};
      {3'd1, 3'd3}: tune = {4'd7, 4'd5};
      {3'd1, 3'd4}: tune = {4'd14, 4'd6};
      {3'd2, 3'd1}: tune = {4'd2, 4'd0};
      {3'd2, 3'd2}: tune = {4'd3, 4'd0};
      {3'd2, 3'd3}: tune = {4'd7, 4'd5};
      {3'd2, 3'd4}: tune = {4'd14, 4'd5};
      {3'd3, 3'd1}: tune = {4'd1, 4'd0};
      {3'd3, 3'd2}: tune = {4'd3, 4'd14};
      {3'd3, 3'd3}: tune = {4'd7, 4'd4};
      {3'd3, 3'd4}: tune = {4'd14, 4'd4};
      {3'd4, 3'd1}: tune = {4'd1, 4'd0};
      {3'd4, 3'd2}: tune = {4'd3, 4'd12};
      {3'd4, 3'd3}: tune = {4'd7, 4'd3};
      {3'd4, 3'd4}: tune = {4'd14, 4'd3};
      {3'd5, 3'd0}: tune = {4'd0, 4'd0};
      {3'd5, 3'd1}: tune = {4'd1, 4'd0};
      {3'd5, 3'd2}: tune = {4'd3, 4'd0};
      {3'd5, 3'd3}: tune = {4'd7, 4'd0};
      {3'd5, 3'd4}: tune = {4'd14, 4'd1};
      default: tune = 8'd0;
    endcase
    tune[7:4] = miller_for(sections);
    return tune;
  endfunction

endpackage
