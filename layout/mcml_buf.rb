# -----------------------------------------------------------------------------
# mcml_buf.rb: MCML buffer and CMOS-to-MCML converter, the study's Fig. 1(b, f)
# -----------------------------------------------------------------------------
# Loads are a PMOS on VBP in parallel with a folded rppd (Ensteer architecture, section 2.2).
# The tail is split into two halves at the NMOS strip's ends, so that the centre tail node
# and both pair sources meet in diffusion. Each rppd stands in a column at a cell end with
# both heads at the top, the inner one reaching the PMOS drain on Metal2.
#
# The converter (Ensteer architecture, section 2.6) is the same buffer with a CMOS inverter
# beyond the left tail half making a_n from A. a_n crosses the row to the A_N gate on a Metal2
# strap where the two-level cells run s, so its pins are short ones above it. The cell is
# wider on the inverter's side, so its pins are mirrored about the pair's axis and not the
# cell's.
module Ensteer
  module McmlBuf
    T = Ensteer::Template
    D = Ensteer::Devices
    P = Ensteer::Parts
    VBP_PAD_OUT = 300            # VBP pad centre beyond the PMOS strip

    # The converter's inverter keeps Act.b from the tail half, and its PMOS keeps NW.c (0.31)
    # inside the band, which gives way 0.10 outside the core. Its gate contact lies beyond the
    # NMOS's outer gate, far enough for the drain column to keep M1.b from the contact's pad.
    INV_GAP     = 210
    INV_PMOS_IN = 210
    INV_CONT    = 100
    INV_PAD_W   = 330            # the gate pad's Metal1 width, for M1.d (0.09 um2) at 0.28 high
    AN_Y        = 950            # a_n strap centre (Metal2), the two-level cells' s strap

    def self.build(ly, top, sizes, inverter = false)
      tail  = sizes.fetch("tail") { raise "sizes: no tail" }
      pair  = sizes.fetch("pair") { raise "sizes: no pair" }
      load  = sizes.fetch("load") { raise "sizes: no load" }
      rload = sizes.fetch("rload") { raise "sizes: no rload" }
      raise "tail must be two halves of one finger (ng = 2)" unless tail[1] == 2
      raise "pair ng must be even (sources outside, drains inside)" unless pair[1].even?
      raise "load ng must be even" unless load[1].even?
      raise "tail and pair share one strip, so one finger width" unless tail[3] == pair[3]
      raise "rload must be the kit's rppd" unless rload[0] == "rppd"
      hn = pair[3]
      hp = load[3]
      raise "NMOS finger #{hn} nm is taller than the row (#{T::NROW_H_MAX})" if hn > T::NROW_H_MAX
      raise "PMOS finger #{hp} nm is taller than the row (#{T::PROW_H_MAX})" if hp > T::PROW_H_MAX
      if inverter
        inv_n = sizes.fetch("inv_n") { raise "sizes: no inv_n" }
        inv_p = sizes.fetch("inv_p") { raise "sizes: no inv_p" }
        rows = [["inv_n", inv_n, "sg13_lv_nmos", T::NROW_H_MAX],
                ["inv_p", inv_p, "sg13_lv_pmos", T::PROW_H_MAX]]
        rows.each do |name, r, model, hmax|
          raise "#{name} must be the kit's #{model}" unless r[0] == model
          raise "#{name} ng must be even (sources outside)" unless r[1].even?
          raise "#{name} finger #{r[3]} nm is taller than the row (#{hmax})" if r[3] > hmax
        end
        inv = [D::Dev.new("inv_n", inv_n[0], inv_n[1], inv_n[2], inv_n[3]),
               D::Dev.new("inv_p", inv_p[0], inv_p[1], inv_p[2], inv_p[3])]
      end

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
      res = D::Res.new(rload[1], rload[2], rload[3], 180)
      rcell, heads = D.rppd(ly, res)

      # Width: core and a resistor column each side. The core holds the NMOS strip, and the
      # VBP pads beyond the PMOS strip.
      nhalf = D.strip_width(nstrip) / 2
      phalf = D.strip_width(pstrip) / 2
      core = [nhalf, phalf + VBP_PAD_OUT + 150].max
      if inverter
        # Axis on a half site beyond the inverter's side, whole sites beyond the other
        xc = T.width_for_half(nhalf + INV_GAP + inv[0].width + P.res_half(res)) / 2
        xc += T::SITE_W / 2 unless pads_clear?(nstrip, xc)
        raise "input and output pads meet at either parity" unless pads_clear?(nstrip, xc)
        w = ((xc + core + P.res_half(res)).to_f / T::SITE_W).ceil * T::SITE_W
      else
        w = T.width_for_half(core + P.res_half(res))
        # The axis's parity moves the pin tracks by half a pitch against the pads; one more
        # site moves them back where the input and output pads would meet.
        w += T::SITE_W unless pads_clear?(nstrip, w / 2)
        raise "input and output pads meet at either parity" unless pads_clear?(nstrip, w / 2)
        xc = w / 2
      end
      D.strip(nstrip, xc)
      D.strip(pstrip, xc)
      if inverter
        inv[0].x0 = nstrip.first.x0 - INV_GAP - inv[0].width
        inv[1].x0 = inv[0].x0 + INV_PMOS_IN
      end

      yn0 = T::NROW_Y0
      yn1 = yn0 + hn
      yp0 = T::PROW_Y1 - hp
      nstrip.each { |d| D.place(top, ly, d, yn0) }
      pstrip.each { |d| D.place(top, ly, d, yp0) }
      if inverter
        D.place(top, ly, inv[0], yn0)
        D.place(top, ly, inv[1], T::PROW_Y1 - inv[1].wf)
      end
      T.finish(top, ly, w)
      # The converter's resistor columns stand at the cell's sides, about its centre
      res_heads = if inverter
                    P.resistors(top, ly, rcell, heads, res, w / 2, w / 2 - P.res_half(res))
                  else
                    P.resistors(top, ly, rcell, heads, res, xc, core)
                  end

      tl, pa, pb, tr = nstrip
      ll, lr = pstrip

      # Tail halves and t: tail drains and pair sources joined under the row
      P.tail(top, ly, tl, tl.diff_x(0), xc)
      P.tail(top, ly, tr, tr.diff_x(1), xc)
      P.strap_under(top, ly, ([tl.diff_x(1), tr.diff_x(0)] +
                              [pa, pb].flat_map { |d| (0..d.ng).select(&:even?).map { |k| d.diff_x(k) } }).uniq)

      # Inputs: gate bar above the row, contact beside the outer gate (Gat.b)
      pin_y = inverter ? T::PIN_Y_SHORT : T::PIN_Y
      apad_outer = 0
      a_track = nil
      [[pa, "A", -1], [pb, "A_N", 1]].each do |d, name, side|
        cx = side < 0 ? d.gate(0)[0] - 20 : d.gate(d.ng - 1)[1] + 20
        P.gate_bar(top, ly, d, cx, yn1)
        if inverter && name == "A_N"
          x0, x1 = inner_input(top, ly, cx, xc, side, inv[0], yn0 + inv[0].wf)
        else
          x0, x1 = P.input_pin(top, ly, name, cx, xc, side, pin_y)
          a_track = P.track_outward(cx, xc, side)
        end
        apad_outer = [apad_outer, (x0 - xc).abs, (x1 - xc).abs].max
      end
      if inverter
        draw_inverter(top, ly, inv, yn0 + inv[0].wf, T::PROW_Y1 - inv[1].wf, a_track, pa, ll)
      end

      # Outputs: pair drains climb to the loads' drain strap; the rppd joins on Metal2
      [[pa, ll, "Y_N", -1, :left], [pb, lr, "Y", 1, :right]].each do |nd, pd, name, side, rside|
        xns = (0..nd.ng).select(&:odd?).map { |k| nd.diff_x(k) }
        drains = P.output_strap(top, ly, xns, pd, yn1, yp0)
        P.output_pin(top, ly, name, xns.min_by { |x| (x - xc).abs }, xc, side, pin_y)
        P.resistor_heads(top, ly, res_heads[rside], side < 0 ? drains.min : drains.max)
      end

      # Loads: sources to VDD, gates on one bar under the row, contacted on the VBP track
      # beyond the input pads
      pstrip.each { |d| P.load_sources(top, ly, d) }
      xpad_rel = [apad_outer + P::M1_SPACE + 145, phalf + VBP_PAD_OUT].max
      raise "VBP pads (#{xpad_rel}) past the core (#{core})" if xpad_rel + 150 > core
      xpad = [xc - xpad_rel, xc + xpad_rel]
      if inverter
        # The a_n strap takes the left VBP pad's place, so the bar starts at the left load
        P.vbp_bar(top, ly, [xpad[1]], ll.gate(0)[0], xpad[1] + 150, yp0)
      else
        P.vbp_bar(top, ly, xpad, xpad[0] - 150, xpad[1] + 150, yp0)
      end
      T.bias_tracks(top, ly, w)
      T.supply_pins(top, ly, w)
      top
    end

    # The A_N gate's pad without a pin, and a riser on its track down to the a_n strap, which
    # runs left to the inverter's drain. Returns the pad's Metal1 extent.
    def self.inner_input(top, ly, cx, xc, side, n, yn1)
      px = P.track_outward(cx, xc, side)
      x0 = [px - 145, cx - 80].min
      x1 = [px + 145, cx + 80].max
      T.box(top, ly, :metal1, x0, P::APAD_Y[0], x1, P::APAD_Y[1])
      T.via1(top, ly, px, P::PIN_VIA_Y)
      T.box(top, ly, :metal2, px - 100, AN_Y - 100, px + 100, P::PIN_VIA_Y + 145)
      xd = (0..n.ng).select(&:odd?).map { |k| n.diff_x(k) }.min
      raise "a_n drain at #{xd} is not left of its riser at #{px}" unless xd < px
      T.box(top, ly, :metal1, xd - 105, AN_Y - 145, xd + 105, AN_Y + 145)
      T.via1(top, ly, xd, AN_Y)
      T.box(top, ly, :metal2, xd - 145, AN_Y - 100, px + 100, AN_Y + 100)
      raise "inverter NMOS (top #{yn1}) does not reach the a_n strap's via" if yn1 < AN_Y + 145
      [x0, x1]
    end

    # Inverter: sources to the rails, drains on one Metal1 strap under its PMOS, gates on one
    # poly from the NMOS's bar above the row to a bar under the PMOS, contacted beyond the
    # NMOS's outer gate and joined to the A pin on Metal2. pa and ll are the pair and load
    # whose Metal1 and poly it must keep clear of.
    def self.draw_inverter(top, ly, inv, yn1, yp0, a_track, pa, ll)
      n, p = inv
      gx = n.gate(0)[0] - INV_CONT
      P.gate_bar(top, ly, n, gx, yn1)
      pgates = (0...p.ng).map { |k| p.gate(k) }
      T.box(top, ly, :gatpoly, gx - 150, P::ABAR_Y[1], gx + 150, yp0 - 170)
      T.box(top, ly, :gatpoly, gx - 150, yp0 - 310, pgates.flatten.max, yp0 - 170)
      raise "inverter gate bar meets the VBP bar" if pgates.flatten.max + 180 > ll.gate(0)[0]
      T.box(top, ly, :metal1, gx + 145 - INV_PAD_W, P::APAD_Y[0], gx + 145, P::APAD_Y[1])
      T.via1(top, ly, gx, P::PIN_VIA_Y)
      T.box(top, ly, :metal2, gx - 145, P::PIN_VIA_Y - 100, a_track, P::PIN_VIA_Y + 100)

      # Sources to the rails
      (0..n.ng).select(&:even?).each do |k|
        x = n.diff_x(k)
        T.box(top, ly, :metal1, x - 80, 0, x + 80, T::NROW_Y0)
      end
      P.load_sources(top, ly, p)

      # Drains: a_n on a strap under the PMOS row, clear of the gate pad and of Y_N's strap
      xns = (0..n.ng).select(&:odd?).map { |k| n.diff_x(k) }
      raise "a_n column too close to the gate pad" if xns.min - 80 - (gx + 145) < P::M1_SPACE
      drains = P.output_strap(top, ly, xns, p, yn1, yp0)
      yn_start = (0..pa.ng).select(&:odd?).map { |k| pa.diff_x(k) }.min - 80
      raise "a_n strap meets Y_N's strap" if drains.max + 80 + P::M1_SPACE > yn_start
    end

    # Input pad (A) and output pad (Y_N) of the left half, as drawn below, for an axis at xc:
    # apart by M1.b and on different tracks
    def self.pads_clear?(nstrip, xc)
      D.strip(nstrip, xc)
      pa = nstrip[1]
      cx = pa.gate(0)[0] - 20
      px = P.track_outward(cx, xc, -1)
      apad = [[px - 145, cx - 80].min, [px + 145, cx + 80].max]
      xn = (0..pa.ng).select(&:odd?).map { |k| pa.diff_x(k) }.min_by { |x| (x - xc).abs }
      po = P.nearest_track(xn, xc, -1)
      opad = [[po - 105, xn - 80].min, [po + 105, xn + 80].max]
      gap = [opad[0] - apad[1], apad[0] - opad[1]].max
      px != po && gap >= P::M1_SPACE
    end
  end
end
