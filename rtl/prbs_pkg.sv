// ==============================================================================
// prbs_pkg.sv  PRBS7 and PRBS15 word arithmetic
// ==============================================================================

package prbs_pkg;

  // History of the bits sent just before the first word after a seed, so
  // that the first word starts with N ones (bit i was sent i+1 bits ago).
  localparam logic [14:0] SEED_7  = 15'h002a;
  localparam logic [14:0] SEED_15 = 15'h2aaa;

  // Next 32 bits of x^7 + x^6 + 1 or x^15 + x^14 + 1, bit 0 sent first
  function automatic logic [31:0] next_word(input logic [14:0] history, input logic long);
    logic [46:0] stream;
    stream = '0;
    for (int i = 0; i < 15; i++)
      stream[14 - i] = history[i];
    for (int j = 15; j < 47; j++)
      stream[j] = long ? (stream[j - 15] ^ stream[j - 14]) : (stream[j - 7] ^ stream[j - 6]);
    return stream[46:15];
  endfunction

  // History left by a word, the last bit sent in bit 0
  function automatic logic [14:0] history_of(input logic [31:0] word);
    logic [14:0] history;
    for (int i = 0; i < 15; i++)
      history[i] = word[31 - i];
    return history;
  endfunction

  function automatic logic [5:0] bit_count(input logic [31:0] word);
    logic [5:0] count;
    count = '0;
    for (int i = 0; i < 32; i++)
      count = count + 6'(word[i]);
    return count;
  endfunction

endpackage
