# -----------------------------------------------------------------------------
# mcml_ugate.rb: MCML universal gate, the study's Fig. 1(c)
# -----------------------------------------------------------------------------
# The lower pair S / S_N steers the tail to the I1 pair or the I0 pair (Ensteer architecture,
# section 2.4). A wiring names the pins and draws the I0 pair's gates: as AND2 (S = B, I1 = A,
# I0 constant 0) the constant pair's devices stay drawn with their gates on the rails, the Y_N
# side on VSS and the Y side on VDD; mcml_dlat.rb gives the D-latch's. s and sn join on two
# Metal2 straps inside the row, so the pins above them are short.
module Ensteer
  module McmlUgate
    T = Ensteer::Template
    D = Ensteer::Devices
    P = Ensteer::Parts

    GAP_LC   = 600               # Activ gap between a side strip and the C strip
    CONST_X  = 300               # I0 gate contact beyond its strip's inner end
    INPUT_X  = 300               # I1 gate contact beyond its strip's outer end
    S_Y      = 950               # s strap centre (Metal2)
    SN_Y     = 1360              # sn strap centre (Metal2)
    VBP_IN   = 250               # VBP pad centre inside the C strip's ends

    # AND2 wiring: pins of the I1 pair, the lower pair and the outputs, left side first
    AND2_PINS = { i1: %w[A A_N], lower: %w[B B_N], out: %w[Y_N Y] }.freeze

    # Constant pair: the Y_N side's gate to VSS, the Y side's to VDD, on Metal1
    def self.inner_rails(top, ly, cl, cr, _yn_col, _y_col)
      T.box(top, ly, :metal1, cl - 80, 0, cl + 80, P::APAD_Y[0])
      T.box(top, ly, :metal1, cr - 80, P::APAD_Y[1], cr + 80, T::CELL_H)
    end

    # The I0 pair's gate contacts go to inner.call(top, ly, left contact x, right contact x,
    # innermost Y_N column x, innermost Y column x).
    def self.build(ly, top, sizes, pins = AND2_PINS, inner = method(:inner_rails))
      tail  = sizes.fetch("tail") { raise "sizes: no tail" }
      lower = sizes.fetch("lower") { raise "sizes: no lower" }
      pair  = sizes.fetch("pair") { raise "sizes: no pair" }
      load  = sizes.fetch("load") { raise "sizes: no load" }
      rload = sizes.fetch("rload") { raise "sizes: no rload" }
      raise "tail must be two halves of one finger (ng = 2)" unless tail[1] == 2
      [["lower", lower], ["pair", pair], ["load", load]].each do |n, r|
        raise "#{n} ng must be even" unless r[1].even?
      end
      raise "tail, lower and pair share one row, so one finger width" unless [tail[3], lower[3]].all? { |f| f == pair[3] }
      raise "rload must be the kit's rppd" unless rload[0] == "rppd"
      hn = pair[3]
      hp = load[3]
      raise "NMOS finger #{hn} nm is taller than the row (#{T::NROW_H_MAX})" if hn > T::NROW_H_MAX
      raise "PMOS finger #{hp} nm is taller than the row (#{T::PROW_H_MAX})" if hp > T::PROW_H_MAX

      cstrip = [
        D::Dev.new("tail_l", tail[0], 1, tail[2], hn),
        D::Dev.new("lower_b", lower[0], lower[1], lower[2], hn),
        D::Dev.new("lower_bn", lower[0], lower[1], lower[2], hn),
        D::Dev.new("tail_r", tail[0], 1, tail[2], hn)
      ]
      lstrip = [D::Dev.new("i1_a", pair[0], pair[1], pair[2], hn),
                D::Dev.new("i0_yn", pair[0], pair[1], pair[2], hn)]
      rstrip = [D::Dev.new("i0_y", pair[0], pair[1], pair[2], hn),
                D::Dev.new("i1_an", pair[0], pair[1], pair[2], hn)]
      load_l = D::Dev.new("load_l", load[0], load[1], load[2], hp)
      load_r = D::Dev.new("load_r", load[0], load[1], load[2], hp)
      res = D::Res.new(rload[1], rload[2], rload[3], 180)
      rcell, heads = D.rppd(ly, res)

      # Width: the strips, the I1 contacts beyond them with the farthest pad a track can give,
      # and a resistor column each side
      chalf = D.strip_width(cstrip) / 2
      side_w = D.strip_width(lstrip)
      core = chalf + GAP_LC + side_w + INPUT_X + 480 + 145
      w = T.width_for_half(core + P.res_half(res))
      xc = w / 2
      side_c = chalf + GAP_LC + side_w / 2
      D.strip(cstrip, xc)
      D.strip(lstrip, xc - side_c)
      D.strip(rstrip, xc + side_c)
      D.strip([load_l], xc - side_c)
      D.strip([load_r], xc + side_c)

      yn0 = T::NROW_Y0
      yn1 = yn0 + hn
      yp0 = T::PROW_Y1 - hp
      (cstrip + lstrip + rstrip).each { |d| D.place(top, ly, d, yn0) }
      [load_l, load_r].each { |d| D.place(top, ly, d, yp0) }
      T.finish(top, ly, w)
      res_heads = P.resistors(top, ly, rcell, heads, res, xc, core)

      tl, lb, lbn, tr = cstrip
      i1a, i0yn = lstrip
      i0y, i1an = rstrip
      even = ->(d) { (0..d.ng).select(&:even?).map { |k| d.diff_x(k) } }
      odd = ->(d) { (0..d.ng).select(&:odd?).map { |k| d.diff_x(k) } }
      c_left = cstrip.first.x0
      c_right = cstrip.last.x0 + cstrip.last.width
      l_left = i1a.x0
      l_right = i0yn.x0 + i0yn.width
      r_left = i0y.x0
      r_right = i1an.x0 + i1an.width

      # Tail halves and t under the row
      P.tail(top, ly, tl, tl.diff_x(0), xc)
      P.tail(top, ly, tr, tr.diff_x(1), xc)
      P.strap_under(top, ly, ([tl.diff_x(1), tr.diff_x(0)] + even.(lb) + even.(lbn)).uniq)

      # s and sn on Metal2 straps inside the row
      [[odd.(i1a) + odd.(lb) + odd.(i1an), S_Y], [odd.(i0yn) + odd.(lbn) + odd.(i0y), SN_Y]].each do |cols, y|
        cols.each do |x|
          T.box(top, ly, :metal1, x - 105, y - 145, x + 105, y + 145)
          T.via1(top, ly, x, y)
        end
        T.box(top, ly, :metal2, cols.min - 145, y - 100, cols.max + 145, y + 100)
      end

      # Inputs: I1 contacts beyond the side strips' outer ends, the lower pair's beside its
      # outer gates
      pin_y = T::PIN_Y_SHORT
      [[i1a, pins[:i1][0], l_left - INPUT_X, -1], [i1an, pins[:i1][1], r_right + INPUT_X, 1],
       [lb, pins[:lower][0], lb.gate(0)[0] - 20, -1],
       [lbn, pins[:lower][1], lbn.gate(lbn.ng - 1)[1] + 20, 1]].each do |d, name, cx, side|
        P.gate_bar(top, ly, d, cx, yn1)
        P.input_pin(top, ly, name, cx, xc, side, pin_y)
      end

      # I0 pair: contacts beyond the side strips' inner ends, joined as the wiring says
      cl = l_right + CONST_X
      cr = r_left - CONST_X
      [[i0yn, cl], [i0y, cr]].each do |d, cx|
        P.gate_bar(top, ly, d, cx, yn1)
        T.box(top, ly, :metal1, cx - 145, P::APAD_Y[0], cx + 145, P::APAD_Y[1])
      end
      inner.call(top, ly, cl, cr, i0yn.diff_x(i0yn.ng), i0y.diff_x(0))

      # Outputs: side strips' even columns up to their load's drain strap; the pin on the
      # column nearest a track towards the strip's middle; the rppd joins on Metal2
      [[lstrip, load_l, pins[:out][0], -1, :left], [rstrip, load_r, pins[:out][1], 1, :right]].each do |strip, pd, name, side, rside|
        cols = strip.flat_map { |d| even.(d) }.uniq
        drains = P.output_strap(top, ly, cols, pd, yn1, yp0)
        mid = (strip.first.x0 + strip.last.x0 + strip.last.width) / 2
        xn = cols.sort_by { |x| (x - mid).abs }.find { |x| (P.nearest_track(x, xc, side) - x).abs <= 145 }
        raise "no #{name} column within 0.145 um of a pin track" unless xn
        P.output_pin(top, ly, name, xn, xc, side, pin_y)
        P.resistor_heads(top, ly, res_heads[rside], side < 0 ? drains.min : drains.max)
      end

      # Loads: sources to VDD, one gate bar across the cell, VBP pads inside the C strip's ends
      [load_l, load_r].each { |d| P.load_sources(top, ly, d) }
      P.vbp_bar(top, ly, [c_left + VBP_IN, c_right - VBP_IN], load_l.gate(0)[0],
                load_r.gate(load_r.ng - 1)[1], yp0)
      T.bias_tracks(top, ly, w)
      T.supply_pins(top, ly, w)
      top
    end
  end
end
