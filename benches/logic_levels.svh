// Expected decoder outputs: a thermometer of the top six bits, then the low four bits

function automatic logic [66:0] expected_levels(input int code);
  logic [66:0] levels;
  for (int u = 0; u < 63; u++)
    levels[u] = (code >> 4) > u;
  for (int b = 0; b < 4; b++)
    levels[63 + b] = (code >> b) & 1;
  return levels;
endfunction

function automatic string output_name(input int index);
  if (index < 63)
    return $sformatf("unary[%0d]", index);
  return $sformatf("binary[%0d]", index - 63);
endfunction
