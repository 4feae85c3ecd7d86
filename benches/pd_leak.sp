megref pd_leak: power-down operating points with the outputs at both ends of their range, then the working point
.include ../spice/megref_core.spice
.include ../spice/megref.spice
.include ../build/decode/trim_decode.spice

vsup vdd 0 {vdd}

* trim pins through 1 kohm, set code by code below
vt0 d0 0 0
vt1 d1 0 0
vt2 d2 0 0
vt3 d3 0 0
vt4 d4 0 0
vt5 d5 0 0
rt0 d0 trim0 1k
rt1 d1 trim1 1k
rt2 d2 trim2 1k
rt3 d3 trim3 1k
rt4 d4 trim4 1k
rt5 d5 trim5 1k

* pd through 1 kohm, set below
vpd pdin 0 0
rpd pdin pd 1k

* outputs held by sources, set below
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 megref
vo_isrc0 isrc0 0 0.9
vo_isrc1 isrc1 0 0.9
vo_isnk0 isnk0 0 0.9
vo_isnk1 isnk1 0 0.9

* guide the working operating point away from the zero state
.nodeset v(xdut.xbody.a)=0.68 v(xdut.vgp)={vdd-0.75} v(xdut.xbody.rtop)=0.75

.control
set num_threads=1
let level = @vsup[dc]
let codes = vector(2)
let codes[0] = 0
let codes[1] = 63
let places = vector(2)
let places[0] = 0.4
let places[1] = level - 0.4
let run = 0
let place = 0
let code = 0
let voltage = 0
let current = 0
let drawn = 0
let worst = 0
let supply = 0
let released = 1

* every output in power-down, codes 0 and 63, at 0.4 V and vdd - 0.4 V
alter vpd dc = level
while run lt 2
  let code = codes[run]
  alter vt0 dc = level * (code - 2 * floor(code / 2))
  alter vt1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
  alter vt2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
  alter vt3 dc = level * (floor(code / 8) - 2 * floor(code / 16))
  alter vt4 dc = level * (floor(code / 16) - 2 * floor(code / 32))
  alter vt5 dc = level * floor(code / 32)
  let place = 0
  while place lt 2
    let voltage = places[place]
    alter vo_isrc0 dc = voltage
    alter vo_isrc1 dc = voltage
    alter vo_isnk0 dc = voltage
    alter vo_isnk1 dc = voltage
    op
    let current = vecmax(abs(i(vo_isrc0)))
    if abs(i(vo_isrc1)) gt current
      let current = abs(i(vo_isrc1))
    end
    if abs(i(vo_isnk0)) gt current
      let current = abs(i(vo_isnk0))
    end
    if abs(i(vo_isnk1)) gt current
      let current = abs(i(vo_isnk1))
    end
    if current gt worst
      let worst = current
    end
    if -i(vsup) gt supply
      let supply = -i(vsup)
    end
    let drawn = -i(vsup)
    echo "code $&code, outputs at $&voltage V in power-down: largest output current $&current A, supply $&drawn A"
    let place = place + 1
  end
  let run = run + 1
end

* working point at code 32, outputs at mid-rail, pd low
alter vpd dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = level
alter vo_isrc0 dc = level / 2
alter vo_isrc1 dc = level / 2
alter vo_isnk0 dc = level / 2
alter vo_isnk1 dc = level / 2
op
if v(xdut.xbody.xstartup.engage) gt 0.1
  let released = 0
end
if i(vo_isrc0) lt 5u
  let released = 0
end

let output_ua = 1e6 * worst
let dc_current_ua = 1e6 * supply
echo "output_ua = $&output_ua"
echo "dc_current_ua = $&dc_current_ua"
echo "released = $&released"
.endc
.end
