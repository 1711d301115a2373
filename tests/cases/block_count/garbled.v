fitswing_ddcd_4 driver_0 (.A(a), .X(b));
