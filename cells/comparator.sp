* comparator
.subckt comparator VIN VSS CLK VREF VOUT BELOW

* tail and input pair
xtail s CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     $ only a switch, small to keep the CLK load down
xinref p VREF s VSS sg13_lv_nmos w=1u l=4u ng=1         $ 4 um^2 for 2.0 mV Vth sigma, narrow to keep p light
xinout q VOUT s VSS sg13_lv_nmos w=1u l=4u ng=1         $ matches xinref

* regenerative latch
xlatnx x y p VSS sg13_lv_nmos w=0.5u l=1u ng=1          $ 0.5 um^2, refers about 2 mV sigma to the input
xlatny y x q VSS sg13_lv_nmos w=0.5u l=1u ng=1          $ matches xlatnx
xlatpx x y VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1      $ regenerates last, so its mismatch is divided by 13
xlatpy y x VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1      $ matches xlatpx

* precharge while CLK is low
xprex x CLK VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, 25 ns of reset is ample
xprey y CLK VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1
xprep p CLK VIN VIN sg13_lv_pmos w=0.3u l=0.3u ng=1     $ still on as the tail starts, so sized for 7 mV Vth sigma
xpreq q CLK VIN VIN sg13_lv_pmos w=0.3u l=0.3u ng=1

* set-reset latch
* Both x and y sit high in reset, so the NAND pair holds the last decision until the next one.
xsetn1 set_mid x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1     $ small, each input loads x or y
xsetn2 held below_n set_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsetp1 held x VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xsetp2 held below_n VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xrstn1 reset_mid y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrstn2 below_n held reset_mid VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xrstp1 below_n y VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xrstp2 below_n held VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1

* output buffer
xbufn1 buffered held VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufp1 buffered held VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1
xbufn2 BELOW buffered VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ enough for a standard-cell input and its wire
xbufp2 BELOW buffered VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1

* estimated wire loads
xws s VSS cparasitic c=2f
xwp p VSS cparasitic c=1f
xwq q VSS cparasitic c=1f
xwx x VSS cparasitic c=2f
xwy y VSS cparasitic c=2f
xwheld held VSS cparasitic c=1f
xwbelown below_n VSS cparasitic c=1f
xwbuffered buffered VSS cparasitic c=1f
.ends comparator
