# Transistors from the kit's SG13_dev PCells, placed in strips whose neighbours share one
# source/drain diffusion (the end contact columns of two PCells land on each other).
module Ensteer
  module Devices
    # The PCell's own geometry (nm): Activ edge to first gate, diffusion between two gates,
    # and the width of a shared end diffusion.
    END_DIFF = 340
    INNER_DIFF = 380
    SHARE = 300

    Dev = Struct.new(:name, :model, :ng, :l, :wf, :x0) do
      def pcell
        model == "sg13_lv_pmos" ? "pmos" : "nmos"
      end

      def width
        2 * END_DIFF + ng * l + (ng - 1) * INNER_DIFF
      end

      # Centre of diffusion k (0..ng), counted from the left.
      def diff_x(k)
        x0 + SHARE / 2 + k * (l + INNER_DIFF)
      end

      # Left and right edge of gate k (0..ng-1).
      def gate(k)
        gl = x0 + END_DIFF + k * (l + INNER_DIFF)
        [gl, gl + l]
      end

      def gate_x(k)
        g = gate(k)
        (g[0] + g[1]) / 2
      end
    end

    def self.strip_width(devs)
      devs.sum(&:width) - SHARE * (devs.size - 1)
    end

    # Lay the devices left to right, each sharing its last diffusion with the next one's
    # first, centred on xc.
    def self.strip(devs, xc)
      x = xc - strip_width(devs) / 2
      devs.each do |d|
        d.x0 = x
        x += d.width - SHARE
      end
      devs
    end

    # Insert one PCell instance with its Activ's lower left corner at (d.x0, y0).
    def self.place(cell, ly, d, y0)
      lib = RBA::Library.library_by_name("SG13_dev")
      raise "the kit's SG13_dev PCell library is not loaded (KLAYOUT_PATH)" unless lib
      # Numeric parameters in metres: string values reach the Python PCell as bytes and draw nothing.
      params = { "w" => d.ng * d.wf * 1e-9, "l" => d.l * 1e-9, "ng" => d.ng }
      pc = ly.create_cell(d.pcell, "SG13_dev", params)
      raise "PCell #{d.pcell} #{params} not created" unless pc && !pc.bbox.empty?
      cell.insert(RBA::CellInstArray.new(pc.cell_index, RBA::Trans.new(d.x0.round, y0.round)))
    end
  end
end
