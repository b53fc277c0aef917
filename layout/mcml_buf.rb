# MCML buffer (the study, Section III-B, Fig. 1(b)): PMOS loads on VBP, the pair A / A_N,
# and a tail on VBN. Y = A, Y_N = !A. The cell is mirror-symmetric about its centre, which
# is the axis of both pin pairs (A / A_N and Y_N / Y).
#
# NMOS strip, left to right, neighbours sharing a diffusion:
#   VSS | VBN | t | A | Y_N | A | t | A_N | Y | A_N | t | VBN | VSS
# The tail is split into two halves at the ends so that the centre t and both pair sources
# meet in diffusion; every t column drops to one Metal1 strap under the row, VSS columns to
# the rail, and the tail gates are contacted under the row, on the VBN track.
# PMOS strip: two loads sharing the centre VDD column; drains join on a strap under the row.
module Ensteer
  module McmlBuf
    T = Ensteer::Template
    D = Ensteer::Devices

    # Contact, via and pad geometry below; every number follows from the kit's rules
    # (Cnt.e 140 to Activ, M1.b 180, Gat.b 180, V1.c/c1 10/50, M2.c1 50) and the template.
    ABAR_Y = [1900, 2200]      # poly bar joining a pair device's gates, above the NMOS row
    ACONT_Y = [1970, 2130]
    APAD_Y = [1920, 2200]      # Metal1 of the input contact and its via
    PIN_VIA_Y = 2025
    TSTRAP_Y = [440, 600]      # Metal1 joining the t columns under the NMOS row
    VBN_PAD_Y = [400, 720]
    VBN_CONT_Y = [420, 580]
    VBN_POLY_Y0 = 350

    def self.build(ly, top, sizes)
      tail = sizes.fetch("tail") { raise "sizes: no tail" }
      pair = sizes.fetch("pair") { raise "sizes: no pair" }
      load = sizes.fetch("load") { raise "sizes: no load" }
      raise "tail must be two halves of one finger (ng = 2)" unless tail[1] == 2
      raise "pair ng must be even (sources outside, drains inside)" unless pair[1].even?
      raise "load ng must be even" unless load[1].even?
      raise "tail and pair share one strip, so one finger width" unless tail[3] == pair[3]
      hn = pair[3]
      hp = load[3]
      raise "NMOS finger #{hn} nm is taller than the row (#{T::NROW_H_MAX})" if hn > T::NROW_H_MAX
      raise "PMOS finger #{hp} nm is taller than the row (#{T::PROW_H_MAX})" if hp > T::PROW_H_MAX

      nstrip = [
        D::Dev.new("tail_l", tail[0], 1, tail[2], hn),
        D::Dev.new("pair_a", pair[0], pair[1], pair[2], hn),
        D::Dev.new("pair_an", pair[0], pair[1], pair[2], hn),
        D::Dev.new("tail_r", tail[0], 1, tail[2], hn)
      ]
      pstrip = [
        D::Dev.new("load_l", load[0], load[1], load[2], hp),
        D::Dev.new("load_r", load[0], load[1], load[2], hp)
      ]
      nhalf = D.strip_width(nstrip) / 2 + T::NACTIV_SIDE_KEEPOUT
      phalf = D.strip_width(pstrip) / 2
      # The VBP contacts sit at the cell's ends, past both strips and the input pads; their
      # poly stays 90 nm inside the cell so that two abutting cells keep Gat.b (180 nm).
      w = T.width_for_half([nhalf, phalf + 450].max)
      xpad_rel = w / 2 - 240
      xc = w / 2
      D.strip(nstrip, xc)
      D.strip(pstrip, xc)

      yn0 = T::NROW_Y0
      yn1 = yn0 + hn
      yp1 = T::PROW_Y1
      yp0 = yp1 - hp
      nstrip.each { |d| D.place(top, ly, d, yn0) }
      pstrip.each { |d| D.place(top, ly, d, yp0) }
      T.finish(top, ly, w)

      tl, pa, pb, tr = nstrip
      ll, lr = pstrip

      # Tail: sources to VSS, gates down to contacts on the VBN track.
      [[tl, tl.diff_x(0)], [tr, tr.diff_x(1)]].each do |d, xs|
        T.box(top, ly, :metal1, xs - 80, 0, xs + 80, yn0)
        g0, g1 = d.gate(0)
        gx = T.snap((g0 + g1) / 2.0, xc)
        T.box(top, ly, :gatpoly, g0, VBN_POLY_Y0, g1, yn0)
        T.box(top, ly, :cont, gx - 80, VBN_CONT_Y[0], gx + 80, VBN_CONT_Y[1])
        T.box(top, ly, :metal1, gx - 145, VBN_PAD_Y[0], gx + 145, VBN_PAD_Y[1])
        T.via1(top, ly, gx, (T::VBN_Y[0] + T::VBN_Y[1]) / 2)
      end

      # t: the tail drains and the pair sources (even columns), joined under the row.
      tcols = ([tl.diff_x(1), tr.diff_x(0)] +
               [pa, pb].flat_map { |d| (0..d.ng).select(&:even?).map { |k| d.diff_x(k) } }).uniq
      tcols.each { |x| T.box(top, ly, :metal1, x - 80, TSTRAP_Y[0], x + 80, yn0) }
      T.box(top, ly, :metal1, tcols.min - 80, TSTRAP_Y[0], tcols.max + 80, TSTRAP_Y[1])

      # Inputs: each pair device's two gates join on a bar above the row; the contact sits
      # over the shared t diffusion beside the outer gate, clear of the tail's gate (Gat.b).
      [[pa, "A", -1], [pb, "A_N", 1]].each do |d, name, side|
        gates = (0...d.ng).map { |k| d.gate(k) }
        outer = side < 0 ? gates.first : gates.last
        cx = side < 0 ? outer[0] - 20 : outer[1] + 20
        gates.each { |g0, g1| T.box(top, ly, :gatpoly, g0, yn1, g1, ABAR_Y[0]) }
        bx0 = [gates.flatten.min, cx - 150].min
        bx1 = [gates.flatten.max, cx + 150].max
        T.box(top, ly, :gatpoly, bx0, ABAR_Y[0], bx1, ABAR_Y[1])
        T.box(top, ly, :cont, cx - 80, ACONT_Y[0], cx + 80, ACONT_Y[1])
        px = track_outward(cx, xc, side)
        T.box(top, ly, :metal1, [px - 145, cx - 80].min, APAD_Y[0], [px + 145, cx + 80].max, APAD_Y[1])
        T.via1(top, ly, px, PIN_VIA_Y)
        T.signal_pin(top, ly, name, px)
      end

      # Outputs: each pair drain column climbs straight to the loads' drain strap.
      strap_y = [yp0 - 340, yp0 - 180]
      [[pa, ll, "Y_N", -1], [pb, lr, "Y", 1]].each do |nd, pd, name, side|
        xns = (0..nd.ng).select(&:odd?).map { |k| nd.diff_x(k) }
        xns.each { |x| T.box(top, ly, :metal1, x - 80, yn1, x + 80, strap_y[1]) }
        drains = (0..pd.ng).select(&:odd?).map { |k| pd.diff_x(k) }
        cols = drains + xns
        drains.each { |x| T.box(top, ly, :metal1, x - 80, strap_y[0], x + 80, yp0) }
        T.box(top, ly, :metal1, cols.min - 80, strap_y[0], cols.max + 80, strap_y[1])
        xn = xns.min_by { |x| (x - xc).abs }
        px = nearest_track(xn, xc, side)
        T.box(top, ly, :metal1, [px - 105, xn - 80].min, PIN_VIA_Y - 145,
              [px + 105, xn + 80].max, PIN_VIA_Y + 145)
        T.via1(top, ly, px, PIN_VIA_Y)
        T.signal_pin(top, ly, name, px)
      end

      # Loads: sources to VDD; all gates on one bar under the row, contacted at both ends on
      # the VBP track.
      pstrip.each do |d|
        (0..d.ng).select(&:even?).each do |k|
          x = d.diff_x(k)
          T.box(top, ly, :metal1, x - 80, yp1, x + 80, T::CELL_H)
        end
      end
      xpad = [xc - xpad_rel, xc + xpad_rel]
      T.box(top, ly, :gatpoly, xpad[0] - 150, yp0 - 310, xpad[1] + 150, yp0 - 170)
      vbp_y = (T::VBP_Y[0] + T::VBP_Y[1]) / 2
      xpad.each do |x|
        T.box(top, ly, :gatpoly, x - 150, vbp_y - 150, x + 150, vbp_y + 150)
        T.box(top, ly, :cont, x - 80, vbp_y - 80, x + 80, vbp_y + 80)
        T.box(top, ly, :metal1, x - 145, vbp_y - 230, x + 145, vbp_y + 105)
        T.via1(top, ly, x, vbp_y)
      end
      T.bias_tracks(top, ly, w)
      T.supply_pins(top, ly, w)
      top
    end

    # Pin tracks lie at 240 + 480 k. The input pin takes the first track at or beyond its
    # contact, away from the axis, so that its pad stays clear of the output column.
    def self.track_outward(x, xc, side)
      k = side < 0 ? ((x - 240).to_f / 480).floor : ((x - 240).to_f / 480).ceil
      240 + 480 * k
    end

    def self.nearest_track(x, xc, side)
      k = ((x - 240).to_f / 480).round
      240 + 480 * k
    end
  end
end
