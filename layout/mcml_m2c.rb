# -----------------------------------------------------------------------------
# mcml_m2c.rb: MCML-to-CMOS converter, the study's Fig. 1(e)
# -----------------------------------------------------------------------------
# A pair on the buffer's split tail into a PMOS mirror, its diode on A_N's side, so the
# amplifier's output is !A; one inverter gives Y = A (Ensteer architecture, section 2.6).
# The pair sits on the cell's axis so that A / A_N mirror each other, and the inverter stands
# in a column of its own to the left. VBP only passes through on its track.
module Ensteer
  module McmlM2c
    T = Ensteer::Template
    D = Ensteer::Devices
    P = Ensteer::Parts

    INV_GAP   = 300              # Activ gap between the inverter column and the tail
    AMP_PAD_X = 405              # amp contact beyond the inverter's Y column (M1.b from it)
    CONT_HALF = 80
    POLY_PAD  = 150              # poly half size round a contact
    GAT_SPACE = 180              # Gat.b

    def self.build(ly, top, sizes)
      tail   = sizes.fetch("tail") { raise "sizes: no tail" }
      pair   = sizes.fetch("pair") { raise "sizes: no pair" }
      mirror = sizes.fetch("mirror") { raise "sizes: no mirror" }
      inv_n  = sizes.fetch("inv_n") { raise "sizes: no inv_n" }
      inv_p  = sizes.fetch("inv_p") { raise "sizes: no inv_p" }
      raise "tail must be two halves of one finger (ng = 2)" unless tail[1] == 2
      raise "pair ng must be even (sources outside, drains inside)" unless pair[1].even?
      raise "tail and pair share one strip, so one finger width" unless tail[3] == pair[3]
      raise "mirror and pair must have one finger length, so that their drains line up" unless mirror[2] == pair[2]
      raise "mirror ng must equal pair ng, so that their drains line up" unless mirror[1] == pair[1]
      raise "inv_n and inv_p share their gates, so one ng and one l" unless inv_n[1] == inv_p[1] && inv_n[2] == inv_p[2]
      raise "inverter ng must be 2 (rails outside, Y inside)" unless inv_n[1] == 2
      [["pair", pair], ["inv_n", inv_n]].each do |n, r|
        raise "#{n} must be sg13_lv_nmos" unless r[0] == "sg13_lv_nmos"
      end
      [["mirror", mirror], ["inv_p", inv_p]].each do |n, r|
        raise "#{n} must be sg13_lv_pmos" unless r[0] == "sg13_lv_pmos"
      end
      hn = pair[3]
      hp = mirror[3]
      raise "NMOS finger #{hn} nm is taller than the row (#{T::NROW_H_MAX})" if hn > T::NROW_H_MAX
      raise "NMOS finger #{inv_n[3]} nm is taller than the row (#{T::NROW_H_MAX})" if inv_n[3] > T::NROW_H_MAX
      raise "PMOS finger #{hp} nm is taller than the row (#{T::PROW_H_MAX})" if hp > T::PROW_H_MAX
      raise "inv_p and mirror share the PMOS row, so one finger width" unless inv_p[3] == hp

      nstrip = [
        D::Dev.new("tail_l", tail[0], 1, tail[2], hn),
        D::Dev.new("pair_a", pair[0], pair[1], pair[2], hn),
        D::Dev.new("pair_an", pair[0], pair[1], pair[2], hn),
        D::Dev.new("tail_r", tail[0], 1, tail[2], hn)
      ]
      pstrip = [
        D::Dev.new("mirror_out", mirror[0], mirror[1], mirror[2], hp),
        D::Dev.new("mirror_diode", mirror[0], mirror[1], mirror[2], hp)
      ]
      invn = D::Dev.new("inv_n", inv_n[0], inv_n[1], inv_n[2], inv_n[3])
      invp = D::Dev.new("inv_p", inv_p[0], inv_p[1], inv_p[2], hp)

      # Width: the pair on the axis, the inverter column left of the NMOS strip, the NMOS
      # keep-out at both sides
      nhalf = D.strip_width(nstrip) / 2
      left = nhalf + INV_GAP + invn.width + T::NACTIV_SIDE_KEEPOUT
      w = T.width_for_half(left)
      w += T::SITE_W unless pads_clear?(nstrip, invn, w / 2)
      raise "input, output and amp pads meet at either parity" unless pads_clear?(nstrip, invn, w / 2)
      xc = w / 2
      place_columns(nstrip, pstrip, [invn, invp], xc)

      yn0 = T::NROW_Y0
      yn1 = yn0 + hn
      yi1 = yn0 + invn.wf
      yp0 = T::PROW_Y1 - hp
      (nstrip + [invn]).each { |d| D.place(top, ly, d, yn0) }
      (pstrip + [invp]).each { |d| D.place(top, ly, d, yp0) }
      T.finish(top, ly, w)

      tl, pa, pb, tr = nstrip
      mo, md = pstrip
      even = ->(d) { (0..d.ng).select(&:even?).map { |k| d.diff_x(k) } }
      odd = ->(d) { (0..d.ng).select(&:odd?).map { |k| d.diff_x(k) } }
      strap_y = [yp0 - 340, yp0 - 180]
      bar_yc = (strap_y[0] + strap_y[1]) / 2

      # Tail halves and t: tail drains and pair sources joined under the row
      P.tail(top, ly, tl, tl.diff_x(0), xc)
      P.tail(top, ly, tr, tr.diff_x(1), xc)
      P.strap_under(top, ly, ([tl.diff_x(1), tr.diff_x(0)] + even.(pa) + even.(pb)).uniq)

      # Inputs: gate bar above the row, contact beside the outer gate (Gat.b)
      [[pa, "A", -1], [pb, "A_N", 1]].each do |d, name, side|
        cx = side < 0 ? d.gate(0)[0] - 20 : d.gate(d.ng - 1)[1] + 20
        P.gate_bar(top, ly, d, cx, yn1)
        P.input_pin(top, ly, name, cx, xc, side)
      end

      # Mirror: sources to VDD, gates on one bar under the row
      pstrip.each { |d| P.load_sources(top, ly, d) }
      T.box(top, ly, :gatpoly, mo.gate(0)[0], yp0 - 310, md.gate(md.ng - 1)[1], yp0 - 170)

      # amp and diode columns: each pair drain straight up to the mirror drain above it
      raise "pair and mirror drains do not line up" unless odd.(pa) == odd.(mo) && odd.(pb) == odd.(md)
      (odd.(pa) + odd.(pb)).each { |x| T.box(top, ly, :metal1, x - 80, yn1, x + 80, yp0) }

      # Diode: the mirror's bar runs on to a contact beyond A_N's gate bar, which would meet a
      # pad under the diode's drain within Gat.b; the diode column reaches it on the strap
      dx = pb.gate(pb.ng - 1)[1] + 20 + POLY_PAD + GAT_SPACE + POLY_PAD
      T.box(top, ly, :gatpoly, md.gate(md.ng - 1)[1], yp0 - 310, dx, yp0 - 170)
      T.box(top, ly, :gatpoly, dx - POLY_PAD, bar_yc - POLY_PAD, dx + POLY_PAD, bar_yc + POLY_PAD)
      T.box(top, ly, :cont, dx - CONT_HALF, bar_yc - CONT_HALF, dx + CONT_HALF, bar_yc + CONT_HALF)
      T.box(top, ly, :metal1, odd.(pb).min - 80, strap_y[0], dx + CONT_HALF + 50, strap_y[1])

      # Inverter: rails outside, Y inside, gates joined between the rows and to amp on the strap
      even.(invn).each { |x| T.box(top, ly, :metal1, x - 80, 0, x + 80, yn0) }
      even.(invp).each { |x| T.box(top, ly, :metal1, x - 80, T::PROW_Y1, x + 80, T::CELL_H) }
      ys = odd.(invn)
      T.box(top, ly, :metal1, ys.first - 80, yi1, ys.first + 80, yp0)
      (0...invn.ng).each { |k| T.box(top, ly, :gatpoly, invn.gate(k)[0], yi1, invn.gate(k)[1], yp0) }
      ax = ys.max + AMP_PAD_X
      T.box(top, ly, :gatpoly, invn.gate(0)[0], bar_yc - POLY_PAD, ax + POLY_PAD, bar_yc + POLY_PAD)
      T.box(top, ly, :cont, ax - CONT_HALF, bar_yc - CONT_HALF, ax + CONT_HALF, bar_yc + CONT_HALF)
      T.box(top, ly, :metal1, ax - CONT_HALF - 50, strap_y[0], odd.(pa).max + 80, strap_y[1])
      P.output_pin(top, ly, "Y", ys.first, xc, -1)

      T.bias_tracks(top, ly, w)
      T.supply_pins(top, ly, w)
      top
    end

    # The pair's strip and the mirror on the axis xc, the inverter's column to the left
    def self.place_columns(nstrip, pstrip, inverter, xc)
      D.strip(nstrip, xc)
      D.strip(pstrip, xc) unless pstrip.empty?
      xi = nstrip.first.x0 - INV_GAP - inverter.first.width
      inverter.each { |d| d.x0 = xi }
    end

    # The A pad and the Y pad, for an axis at xc: on different tracks inside the cell and apart
    # by M1.b. The amp strap lies 0.21 above both.
    def self.pads_clear?(nstrip, invn, xc)
      place_columns(nstrip, [], [invn], xc)
      pa = nstrip[1]
      cx = pa.gate(0)[0] - 20
      px = P.track_outward(cx, xc, -1)
      apad = [[px - 145, cx - 80].min, [px + 145, cx + 80].max]
      xy = invn.diff_x(1)
      py = P.nearest_track(xy, xc, -1)
      ypad = [[py - 105, xy - 80].min, [py + 105, xy + 80].max]
      return false if px == py || py < 240
      gap = [ypad[0] - apad[1], apad[0] - ypad[1]].max
      gap >= P::M1_SPACE
    end
  end
end
