* Redesign study candidate: double-tail latch (first stage integrates on fn/fp, second stage
* latch od/odb reset low, clocked PMOS tail), inverter buffers, NAND SR latch. Regeneration nodes od/odb.
.subckt srff d db clk q qb vdd vss
XCP clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCN clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMT tail clk vss vss sg13_lv_nmos w={wt} l=0.13u ng=1
XM1 fn d tail vss sg13_lv_nmos w={win} l={lin} ng=1
XM2 fp db tail vss sg13_lv_nmos w={win} l={lin} ng=1
XR1 fn clk vdd vdd sg13_lv_pmos w={wr} l=0.13u ng=1
XR2 fp clk vdd vdd sg13_lv_pmos w={wr} l=0.13u ng=1
XMT2 t2 clkb vdd vdd sg13_lv_pmos w={wt2} l=0.13u ng=1
XL1 od odb t2 vdd sg13_lv_pmos w={wlp} l=0.13u ng=1
XL2 odb od t2 vdd sg13_lv_pmos w={wlp} l=0.13u ng=1
XL3 od odb vss vss sg13_lv_nmos w={wln} l=0.13u ng=1
XL4 odb od vss vss sg13_lv_nmos w={wln} l=0.13u ng=1
XI1 od fn vss vss sg13_lv_nmos w={wi} l=0.13u ng=1
XI2 odb fp vss vss sg13_lv_nmos w={wi} l=0.13u ng=1
XBP1 sb od vdd vdd sg13_lv_pmos w={wbp} l=0.13u ng=1
XBN1 sb od vss vss sg13_lv_nmos w={wbn} l={lbn} ng=1
XBP2 rb odb vdd vdd sg13_lv_pmos w={wbp} l=0.13u ng=1
XBN2 rb odb vss vss sg13_lv_nmos w={wbn} l={lbn} ng=1
XLP1 q sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLP2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN1 q sb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XLN2 n1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLP3 qb rb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLP4 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XLN3 qb rb n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XLN4 n2 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends srff
