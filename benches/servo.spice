* ---------------------------------------------------------------------------
* servo.spice  DC servo that holds an open-loop output at mid-supply
* ---------------------------------------------------------------------------
* The LC corner lies near 1e-10 Hz, so the loop through the servo is open
* above 0.1 Hz and gain read at 1 Hz is the amplifier's own. A corner of a
* few hertz would still close the loop at hundreds of hertz.
.subckt servo OUT INN offset=0
LSERVO  OUT  MID  1G
VSERVO  MID  INN  {offset}
CSERVO  INN  0    1G
.ends servo
