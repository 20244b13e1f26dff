* huiband channel
.subckt channel VDD VSS INP INN IREF RANGE RST_N TRICLK
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 SPIKE RECT

* bias
XBIAS VDD VSS IREF RANGE I_FILT I_TRI I_CMP I_SQ I_DUTY I_DELAY I_IAF bias

* band filter
XFILT VDD VSS INP INN OUTP OUTN I_FILT OUTCM RST_N_BUF biquad

* logic into the analog blocks
XBT TRICLK VSS VSS VDD VDD TRICLK_BUF sky130_fd_sc_hd__buf_1
XBR RST_N VSS VSS VDD VDD RST_N_BUF sky130_fd_sc_hd__buf_1

* triangle
XTRI VDD VSS TRICLK_BUF RST_N_BUF I_TRI TRI TRIREF triangle

* signal comparator, trim inputs left open
XCMP VDD VSS OUTP OUTN TRI TRIREF I_CMP CMPTP CMPTN CMP comparator

* square comparator, trims and XOR
XRECT VDD VSS OUTCM TRI TRIREF I_SQ I_DUTY I_DELAY TRICLK_BUF
+ DUTY0 DUTY1 DUTY2 DUTY3 DUTY4 DUTY5 DELAY0 DELAY1 DELAY2 DELAY3 DELAY4 CMP RECT rectifier

* spike converter
XIAF VDD VSS RECT I_IAF SPIKE iaf

* wire loads
* OUTP, OUTN, OUTCM, TRI and TRIREF run from their blocks to both comparators.
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWOC OUTCM VSS 8f
CWT TRI VSS 8f
CWTR TRIREF VSS 8f
CWC CMP VSS 3f
CWR RECT VSS 3f
CWK TRICLK_BUF VSS 8f
.ends channel
