* Time-mode rectifier
.subckt rectifier VDD VSS SQR TRICLK CMP I_DUTY I_DELAY I_DUTYR I_DELAYR
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4
+ TRICLKD SQT RECT

* square-wave chain, host codes
XSD VDD VSS SQR I_DUTY DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 SQW trim_duty
XSL VDD VSS SQW I_DELAY DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 SQT trim_delay

* replica chain at mid codes
* The triangle clock passes through the same two cells, so CMP carries the base delay that SQT carries.
XRD VDD VSS TRICLK I_DUTYR VSS VSS VSS VSS VSS VDD TRW trim_duty
XRL VDD VSS TRW I_DELAYR VSS VSS VSS VSS VDD TRICLKD trim_delay

* rectifying gate
XX VDD VSS CMP SQT RECT xor2
.ends rectifier
