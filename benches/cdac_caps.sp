* banos capacitor dac, each bit's capacitance to its top plate and the top plate's own load, both sides

.include ../blocks/cdac.sp

* every plate on a source of its own: with one bottom plate driven, the top source's current is that bit's
* capacitance, and with the top plate driven it is the whole array and the top-plate wiring
vtp topp 0 dc 0 ac 0
vp8 bp8 0 dc 0 ac 0
vp7 bp7 0 dc 0 ac 0
vp6 bp6 0 dc 0 ac 0
vp5 bp5 0 dc 0 ac 0
vp4 bp4 0 dc 0 ac 0
vp3 bp3 0 dc 0 ac 0
vp2 bp2 0 dc 0 ac 0
vp1 bp1 0 dc 0 ac 0
vp0 bp0 0 dc 0 ac 0
vpd bpd 0 dc 0 ac 0
vtn topn 0 dc 0 ac 0
vn8 bn8 0 dc 0 ac 0
vn7 bn7 0 dc 0 ac 0
vn6 bn6 0 dc 0 ac 0
vn5 bn5 0 dc 0 ac 0
vn4 bn4 0 dc 0 ac 0
vn3 bn3 0 dc 0 ac 0
vn2 bn2 0 dc 0 ac 0
vn1 bn1 0 dc 0 ac 0
vn0 bn0 0 dc 0 ac 0
vnd bnd 0 dc 0 ac 0

xdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 cdac
xdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 cdac

.control
set num_threads=1
let omega = 2 * pi * 1meg

foreach side p n
  set array = 0
  foreach bit 8 7 6 5 4 3 2 1 0 d
    alter v$side$bit acmag=1
    ac lin 1 1meg 1meg
    let cap = imag(i(vt$side)) / omega
    set cap = $&cap
    echo "cap_$side$bit = $cap"
    let array = $array + $cap
    set array = $&array
    alter v$side$bit acmag=0
    destroy all
  end

  * the top plate driven: what it carries beyond the bits is its wiring
  alter vt$side acmag=1
  ac lin 1 1meg 1meg
  let parasitic = -imag(i(vt$side)) / omega - $array
  set parasitic = $&parasitic
  echo "parasitic_$side = $parasitic"
  alter vt$side acmag=0
  destroy all
end
.endc
.end
