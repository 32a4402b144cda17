package pga_ctrl_pkg;

  // least FOA units for each gain code: each unit sinks 13 uA per side (class A),
  // and 0.8 Vpp differential out needs 0.2 V / Rb(code) into the feedback plus
  // about 3 uA for the load and the common-mode sense, with 20% margin; code 10
  // keeps a single unit, at the limit, so that the smallest setting exists
  function automatic logic [3:0] min_sections(input logic [3:0] code);
    case (code)
      4'd0:    return 4'd10;
      4'd1:    return 4'd8;
      4'd2:    return 4'd7;
      4'd3:    return 4'd5;
      4'd4:    return 4'd4;
      4'd5:    return 4'd4;
      4'd6:    return 4'd3;
      4'd7:    return 4'd3;
      4'd8:    return 4'd2;
      4'd9:    return 4'd2;
      default: return 4'd1;
    endcase
  endfunction

  // bw = 0 keeps the unit section on
  function automatic logic [3:0] sections_for(input logic [3:0] code, input logic [3:0] bw);
    logic [3:0] wanted;
    logic [3:0] least;
    wanted = (bw == 4'd0) ? 4'd1 : bw;
    least  = min_sections(code);
    return (wanted > least) ? wanted : least;
  endfunction

  // Miller capacitance (code + 1) units: about 25 MHz for three units or more;
  // one and two units keep the smallest, where the second pole limits them
  function automatic logic [3:0] cc_for(input logic [3:0] sections);
    return (sections >= 4'd3) ? sections - 4'd1 : 4'd1;
  endfunction

  function automatic logic [3:0] cpn_for(input logic [3:0] code, input logic [3:0] sections);
    return 4'd8;
  endfunction

endpackage
