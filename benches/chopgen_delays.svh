// Kit-cell delays at tt, written by bgr.logic; the includer declares DelayCells and dut
initial $sdf_annotate("chopgen.sdf", dut);
for (genvar i = 0; i < DelayCells; i++) begin : dead_time
  initial $sdf_annotate($sformatf("dead_time_%0d.sdf", i), dut.dead_time[i].delay);
end
