// ============================================================================
// tb_fail.svh: failure count of the logic benches
// ============================================================================
// `include'd inside a testbench module (tests/logic_tb.sv, reset_tb.sv).

  int nfail = 0;

  function automatic string pick(input bit c, input string a, input string b);
    if (c) return a;
    return b;
  endfunction

  task automatic fail(input string what);
    nfail++;
    if (nfail <= 30) $display("FAIL @%.2f ns: %s", $realtime, what);
  endtask
