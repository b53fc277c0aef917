# -----------------------------------------------------------------------------
# gen.rb: draws one MCML cell from its size table
# -----------------------------------------------------------------------------
# KLAYOUT_PATH must hold the kit's klayout folder, so that the SG13_dev PCells load.
here = File.dirname(File.expand_path(__FILE__))
require File.join(here, "template.rb")
require File.join(here, "devices.rb")
require File.join(here, "parts.rb")
require File.join(here, "mcml_buf.rb")
require File.join(here, "mcml_ugate.rb")
require File.join(here, "mcml_dlat.rb")
require File.join(here, "mcml_m2c.rb")

module Ensteer
  # Device names of the kit that the generators draw
  MODELS = %w[sg13_lv_nmos sg13_lv_pmos rppd].freeze

  # Rows of sizes.csv for one cell, keyed by device: [model, ng, l_nm, wf_nm].
  def self.sizes(path, cell)
    rows = {}
    header = nil
    File.readlines(path).each_with_index do |line, i|
      line = line.strip
      next if line.empty? || line.start_with?("#")
      f = line.split(",").map(&:strip)
      if header.nil?
        header = f
        raise "#{path}: header is #{f.inspect}" unless f == %w[cell device model ng l_um wf_um]
        next
      end
      raise "#{path}:#{i + 1}: #{f.size} fields, expected 6" unless f.size == 6
      next unless f[0] == cell
      unless MODELS.include?(f[2])
        raise "#{path}:#{i + 1}: model #{f[2]} is not one of the kit's devices #{MODELS.join(', ')}"
      end
      ng = Integer(f[3])
      l = (Float(f[4]) * 1000).round
      wf = (Float(f[5]) * 1000).round
      raise "#{path}:#{i + 1}: sizes must be positive" unless ng > 0 && l > 0 && wf > 0
      raise "#{path}:#{i + 1}: #{f[1]} given twice" if rows.key?(f[1])
      rows[f[1]] = [f[2], ng, l, wf]
    end
    raise "#{path}: no sizes for #{cell}" if rows.empty?
    rows
  end
end

cell = $cell or raise "give -rd cell=NAME"
out = $out or raise "give -rd out=FILE.gds"
sizes = Ensteer.sizes($sizes || File.join(here, "sizes.csv"), cell)

ly = RBA::Layout.new
ly.dbu = Ensteer::Template::DBU
ly.technology_name = "sg13g2"
top = ly.create_cell(cell)
case cell
when /\Amcml_buf_\d+\z/ then Ensteer::McmlBuf.build(ly, top, sizes)
when /\Amcml_c2m_\d+\z/ then Ensteer::McmlBuf.build(ly, top, sizes, true)
when /\Amcml_m2c_\d+\z/ then Ensteer::McmlM2c.build(ly, top, sizes)
when /\Amcml_and2_\d+\z/ then Ensteer::McmlUgate.build(ly, top, sizes)
when /\Amcml_dlat_\d+\z/ then Ensteer::McmlDlat.build(ly, top, sizes)
else raise "no generator for #{cell}"
end
Ensteer::Template.write(ly, top, out)
bnd = top.bbox_per_layer(Ensteer::Template.layer(ly, :boundary))
puts format("wrote %s (%s, %.2f x %.2f um)", out, cell, bnd.width * ly.dbu, bnd.height * ly.dbu)
