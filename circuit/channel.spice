* huiband channel
.subckt channel VDD VSS INP INN IREF RANGE RST_N TRICLK SQR
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4
+ SPIKE RECT

* bias
XBIAS VDD VSS IREF RANGE I_FILT I_TRI I_CMP I_DUTY I_DELAY I_DUTYR I_DELAYR I_IAF bias

* band filter
XFILT VDD VSS INP INN OUTP OUTN I_FILT biquad

* logic into the analog blocks
XBT TRICLK VSS VSS VDD VDD TRICLKB sky130_fd_sc_hd__buf_1
XBS SQR VSS VSS VDD VDD SQRB sky130_fd_sc_hd__buf_1
XBR RST_N VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1

* time-mode core
XTRI VDD VSS TRICLKD RSTB I_TRI TRI TRIREF triangle
XCMP VDD VSS OUTP OUTN TRI TRIREF I_CMP CMP comparator
XRECT VDD VSS SQRB TRICLKB CMP I_DUTY I_DELAY I_DUTYR I_DELAYR
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4
+ TRICLKD SQT RECT rectifier

* spike converter
XIAF VDD VSS RECT I_IAF SPIKE iaf

* wire loads
* OUTP, OUTN, TRI and TRIREF run from their blocks to the comparator.
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWT TRI VSS 5f
CWTR TRIREF VSS 5f
CWC CMP VSS 3f
CWR RECT VSS 3f
.ends channel
