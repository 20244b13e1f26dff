* Time-mode rectifier
.subckt rectifier VDD VSS OUTCM TRI TRIREF I_SQ I_DUTY I_DELAY TRICLK
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 CMP RECT

* square comparator
* The same cell as the signal comparator slices the same triangle with its signal inputs at rest,
* so SQT carries the signal comparator's slope error, TRIREF error and delay.
XSQ VDD VSS OUTCM OUTCM TRI TRIREF I_SQ SQP SQN SQT comparator

* trim DACs into the square comparator's load
XTD VDD VSS I_DUTY DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 SQP SQN trim_duty
XTL VDD VSS I_DELAY TRICLK DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 SQP SQN trim_delay

* rectifying gate
XX VDD VSS CMP SQT RECT xor2

* wire loads
CWS SQT VSS 3f
.ends rectifier
