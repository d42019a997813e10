* Housekeeping bias bench harness

* LOGIC DRIVER
* A pattern source drives a kit buffer on dvdd through 1 kOhm, so that the IP
* sees the edges and levels of the chip's logic.
.subckt drive in out dvdd
rsource in buffer_in 1k
xbuffer buffer_in 0 0 dvdd dvdd out sky130_fd_sc_hd__buf_2
.ends drive

* OTA INPUT PAIRS
* Each output is the tail of one folded-cascode OTA's input pair. The pair's
* drains return to a bench supply, so its current is read there and never at avdd.
.subckt nload tail drain gate
xa drain gate tail 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb drain gate tail 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends nload

.subckt pload tail drain gate
xa drain gate tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb drain gate tail tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends pload

* TRIM CODE
* The bench's .param code sets ptrim through kit buffers on dvdd, so that a
* trim search can step it by alterparam.
.subckt trim_code ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 dvdd
vbit0 bit0 0 {dvdd * (code % 2)}
vbit1 bit1 0 {dvdd * (floor(code / 2) % 2)}
vbit2 bit2 0 {dvdd * (floor(code / 4) % 2)}
vbit3 bit3 0 {dvdd * (floor(code / 8) % 2)}
vbit4 bit4 0 {dvdd * (floor(code / 16) % 2)}
vbit5 bit5 0 {dvdd * (floor(code / 32) % 2)}
xdrive0 bit0 ptrim0 dvdd drive
xdrive1 bit1 ptrim1 dvdd drive
xdrive2 bit2 ptrim2 dvdd drive
xdrive3 bit3 ptrim3 dvdd drive
xdrive4 bit4 ptrim4 dvdd drive
xdrive5 bit5 ptrim5 dvdd drive
.ends trim_code

* LOADED IP
* Seven loads on the outputs, a pad's worth of capacitance on each pin.
.subckt loaded_bias avdd pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 drain0 drain1 drain2 drain3
+ drainp0 drainp1 drainp2 gaten gatep atest
xdut avdd 0 pd tpd tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5
+ isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest housekeeping_bias
xload0 isnk0 drain0 gaten nload
xload1 isnk1 drain1 gaten nload
xload2 isnk2 drain2 gaten nload
xload3 isnk3 drain3 gaten nload
xloadp0 isrc0 drainp0 gatep pload
xloadp1 isrc1 drainp1 gatep pload
xloadp2 iptat drainp2 gatep pload
cpin0 isnk0 0 200f
cpin1 isnk1 0 200f
cpin2 isnk2 0 200f
cpin3 isnk3 0 200f
cpinp0 isrc0 0 200f
cpinp1 isrc1 0 200f
cpinp2 iptat 0 200f
.ends loaded_bias
