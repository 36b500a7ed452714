# outbuf bench measured the driver's duty error

The first outbuf bench fed a 50% source through a kit inverter and took the output duty as the buffer's. The inverter's own skew gave 51.4% at the outbuf input (tt_27c_1v80, schematic), so the figure mixed the driver with the buffer. The bench now runs twice and trims the source width from the first run, so the outbuf input is at 50.0% before its output duty is measured. It prints the input duty as in_duty_pct.
