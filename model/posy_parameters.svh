// =============================================================================
// posy_parameters.svh  Reader of the model's parameter file
// =============================================================================

// Each line of the file is "name index value". Scalars take index 0, tables
// take the code as index. The file is named by the plusarg params.

`ifndef POSY_PARAMETERS_SVH
`define POSY_PARAMETERS_SVH

function automatic int posy_open_parameters();
    string path;
    int    file;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    return file;
endfunction

`endif
