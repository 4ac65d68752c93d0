* =============================================================================
* sram_rows.spice: row set, decoder, wordline drivers and clamps
* =============================================================================
* The clamps sit on the true supply side and hold every wordline low while
* the periphery rail is down.

.include sram_row_decoder.spice
.include ../build/netlist/sram_wl_driver.spice
.include ../build/netlist/sram_wl_clamp.spice

.subckt sram_rows addr_q3 addr_q2 addr_q1 addr_q0 row_en_n clamp_on
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vvp vss

xdecoder addr_q3 addr_q2 addr_q1 addr_q0 row_en_n
+ wlx0 wlx1 wlx2 wlx3 wlx4 wlx5 wlx6 wlx7 wlx8 wlx9 wlx10 wlx11 wlx12 wlx13 wlx14 wlx15 vvp vss sram_row_decoder

* drivers
xdriver0  wlx0  wl0  vvp vss sram_wl_driver
xdriver1  wlx1  wl1  vvp vss sram_wl_driver
xdriver2  wlx2  wl2  vvp vss sram_wl_driver
xdriver3  wlx3  wl3  vvp vss sram_wl_driver
xdriver4  wlx4  wl4  vvp vss sram_wl_driver
xdriver5  wlx5  wl5  vvp vss sram_wl_driver
xdriver6  wlx6  wl6  vvp vss sram_wl_driver
xdriver7  wlx7  wl7  vvp vss sram_wl_driver
xdriver8  wlx8  wl8  vvp vss sram_wl_driver
xdriver9  wlx9  wl9  vvp vss sram_wl_driver
xdriver10 wlx10 wl10 vvp vss sram_wl_driver
xdriver11 wlx11 wl11 vvp vss sram_wl_driver
xdriver12 wlx12 wl12 vvp vss sram_wl_driver
xdriver13 wlx13 wl13 vvp vss sram_wl_driver
xdriver14 wlx14 wl14 vvp vss sram_wl_driver
xdriver15 wlx15 wl15 vvp vss sram_wl_driver

* clamps
xclamp0  wl0  clamp_on vss sram_wl_clamp
xclamp1  wl1  clamp_on vss sram_wl_clamp
xclamp2  wl2  clamp_on vss sram_wl_clamp
xclamp3  wl3  clamp_on vss sram_wl_clamp
xclamp4  wl4  clamp_on vss sram_wl_clamp
xclamp5  wl5  clamp_on vss sram_wl_clamp
xclamp6  wl6  clamp_on vss sram_wl_clamp
xclamp7  wl7  clamp_on vss sram_wl_clamp
xclamp8  wl8  clamp_on vss sram_wl_clamp
xclamp9  wl9  clamp_on vss sram_wl_clamp
xclamp10 wl10 clamp_on vss sram_wl_clamp
xclamp11 wl11 clamp_on vss sram_wl_clamp
xclamp12 wl12 clamp_on vss sram_wl_clamp
xclamp13 wl13 clamp_on vss sram_wl_clamp
xclamp14 wl14 clamp_on vss sram_wl_clamp
xclamp15 wl15 clamp_on vss sram_wl_clamp

* wordline wire, 16 cells of Metal1 and poly
xwire_wl0  wl0  vss cparasitic c=6f
xwire_wl1  wl1  vss cparasitic c=6f
xwire_wl2  wl2  vss cparasitic c=6f
xwire_wl3  wl3  vss cparasitic c=6f
xwire_wl4  wl4  vss cparasitic c=6f
xwire_wl5  wl5  vss cparasitic c=6f
xwire_wl6  wl6  vss cparasitic c=6f
xwire_wl7  wl7  vss cparasitic c=6f
xwire_wl8  wl8  vss cparasitic c=6f
xwire_wl9  wl9  vss cparasitic c=6f
xwire_wl10 wl10 vss cparasitic c=6f
xwire_wl11 wl11 vss cparasitic c=6f
xwire_wl12 wl12 vss cparasitic c=6f
xwire_wl13 wl13 vss cparasitic c=6f
xwire_wl14 wl14 vss cparasitic c=6f
xwire_wl15 wl15 vss cparasitic c=6f
.ends sram_rows
