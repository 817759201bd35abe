# Divider bench slips

The divider stage reused a device name, and ngspice stopped with "device already exists"; the output inverter was renamed. The first clock-stop and start-up runs fed search from the wrong rail, so they tested tracking; they were run again in search. Under uic the outputs rise once at power-up, and a first "rise=1" measure took that as an event, so measures now start one frame into the run. A pulse count that came out slightly above a whole number made one measure loop run once too often; the count is rounded.
