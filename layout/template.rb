# encoding: utf-8
# ---------------------------------------------------------------------------
# template.rb: Perivolt double-height row template
# ---------------------------------------------------------------------------

require_relative "kit"

module Perivolt
  module Template

    class DataError < StandardError; end

    # --- data file ----------------------------------------------------------

    LINE    = /\A([A-Z][A-Z0-9_]*)[ \t]*=[ \t]*([^\#$\\= \t][^\#$\\=]*?)[ \t]*\z/
    NUMBER  = /\A[-+]?(\d+\.?\d*|\.\d+)\z/
    INTEGER = /\A[-+]?\d+\z/

    # Lines of NAME = value, read as text and typed when asked for. Every
    # typed read is kept in used, so that tests can compare it with Python's.
    class Data

      attr_reader :path, :used

      def self.read(path)
        raise DataError, "#{path}: no such template file" unless File.file?(path)
        text = File.read(path, encoding: "UTF-8")
        raise DataError, "#{path}: not UTF-8 text" unless text.valid_encoding?
        values = {}
        text.each_line.with_index(1) do |line, number|
          line = line.chomp
          next if line.strip.empty? || line.lstrip.start_with?("#")
          match = LINE.match(line)
          raise DataError, "#{path}:#{number}: unreadable line #{line.strip.inspect}" unless match
          raise DataError, "#{path}:#{number}: #{match[1]} given twice" if values.key?(match[1])
          values[match[1]] = match[2]
        end
        new(path, values)
      end

      def initialize(path, values)
        @path = path
        @values = values
        @used = {}
      end

      def text(key)
        value = @values.fetch(key) { raise DataError, "#{@path}: no #{key}" }
        @used[key] = value
      end

      def words(key)
        @used[key] = text(key).split.freeze
      end

      def numbers(key)
        found = text(key).split
        unless found.all? { |word| NUMBER.match?(word) }
          raise DataError, "#{@path}: #{key} = #{@values[key]} is not a list of numbers"
        end
        @used[key] = found.map { |word| Float(word) }.freeze
      end

      def number(key)
        found = numbers(key)
        raise DataError, "#{@path}: #{key} = #{@values[key]} is not one number" unless found.size == 1
        @used[key] = found.first
      end

      def integer(key)
        value = text(key)
        raise DataError, "#{@path}: #{key} = #{value} is not a whole number" unless INTEGER.match?(value)
        @used[key] = Integer(value, 10)
      end

    end

    DATA = Data.read(File.join(__dir__, "template.mk"))

    # --- site and rows ------------------------------------------------------

    SITE_NAME       = DATA.text("TEMPLATE_SITE_NAME")
    SITE_CLASS      = DATA.text("TEMPLATE_SITE_CLASS")
    SITE_SYMMETRY   = DATA.text("TEMPLATE_SITE_SYMMETRY")
    SITE_WIDTH      = DATA.number("TEMPLATE_SITE_WIDTH")
    CELL_HEIGHT     = DATA.number("TEMPLATE_CELL_HEIGHT")
    KIT_SITE        = DATA.text("TEMPLATE_KIT_SITE")
    KIT_ROW_HEIGHT  = DATA.number("TEMPLATE_KIT_ROW_HEIGHT")

    # --- rails and wells ----------------------------------------------------

    RAIL_LAYER      = DATA.text("TEMPLATE_RAIL_LAYER")
    RAIL_WIDTH      = DATA.number("TEMPLATE_RAIL_WIDTH")
    VSS_RAIL_Y      = DATA.numbers("TEMPLATE_VSS_RAIL_Y")
    VDD_RAIL_Y      = DATA.number("TEMPLATE_VDD_RAIL_Y")

    NWELL_BOTTOM    = DATA.number("TEMPLATE_NWELL_BOTTOM")
    NWELL_TOP       = DATA.number("TEMPLATE_NWELL_TOP")
    NWELL_OVERHANG  = DATA.number("TEMPLATE_NWELL_OVERHANG")

    TAP_ACTIV_HALF   = DATA.number("TEMPLATE_TAP_ACTIV_HALF")
    TAP_IMPLANT_HALF = DATA.number("TEMPLATE_TAP_IMPLANT_HALF")
    TAP_IMPLANT_PAST = DATA.number("TEMPLATE_TAP_IMPLANT_PAST")
    TAP_CONTACT_X    = DATA.number("TEMPLATE_TAP_CONTACT_X")

    # --- tracks and pins ----------------------------------------------------

    TRACK_LAYERS    = DATA.words("TEMPLATE_TRACK_LAYERS")
    TRACK_PITCH     = DATA.number("TEMPLATE_TRACK_PITCH")
    TRACKS_PER_SLOT = DATA.integer("TEMPLATE_TRACKS_PER_SLOT")

    VBN_LAYER       = DATA.text("TEMPLATE_VBN_LAYER")
    VBN_WIDTH       = DATA.number("TEMPLATE_VBN_WIDTH")
    VBN_Y           = DATA.number("TEMPLATE_VBN_Y")
    RESERVED_Y      = DATA.number("TEMPLATE_RESERVED_Y")

    SIGNAL_LAYER    = DATA.text("TEMPLATE_SIGNAL_LAYER")
    SIGNAL_TRACKS   = (DATA.integer("TEMPLATE_SIGNAL_FIRST")..DATA.integer("TEMPLATE_SIGNAL_LAST"))
    PIN_LAYER       = DATA.text("TEMPLATE_PIN_LAYER")

    # --- bands --------------------------------------------------------------

    NMOS_BAND_NEAR   = DATA.number("TEMPLATE_NMOS_BAND_NEAR")
    NMOS_BAND_FAR    = DATA.number("TEMPLATE_NMOS_BAND_FAR")
    NMOS_GATE_NEAR   = DATA.number("TEMPLATE_NMOS_GATE_NEAR")
    IMPLANT_INSIDE   = DATA.number("TEMPLATE_IMPLANT_INSIDE")

    RAIL_BAND_LAYERS = DATA.words("TEMPLATE_RAIL_BAND_LAYERS")
    RAIL_BAND_CLEAR  = DATA.number("TEMPLATE_RAIL_BAND_CLEAR")
    WIDE_BAND_LAYERS = DATA.words("TEMPLATE_WIDE_BAND_LAYERS")
    WIDE_BAND_CLEAR  = DATA.number("TEMPLATE_WIDE_BAND_CLEAR")
    BARRED_LAYERS    = DATA.words("TEMPLATE_BARRED_LAYERS")

    # --- helpers ------------------------------------------------------------

    module_function

    # Round to the 1 nm database grid so that sums of 0.42 compare equal
    def snap(value)
      value.round(3)
    end

    def track_y(k)
      unless SIGNAL_TRACKS.include?(k)
        raise ArgumentError, "P signal track #{k} is outside #{SIGNAL_TRACKS}"
      end
      snap(VDD_RAIL_Y - k * TRACK_PITCH)
    end

    def mirror_y(y)
      snap(2 * VDD_RAIL_Y - y)
    end

    def grid_y(index)
      unless (0...TRACKS_PER_SLOT).include?(index)
        raise ArgumentError, "track #{index} is outside the slot"
      end
      snap(index * TRACK_PITCH)
    end

    def rail_y
      (VSS_RAIL_Y + [VDD_RAIL_Y]).sort
    end

    def nmos_bands
      VSS_RAIL_Y.map do |rail|
        near = rail.zero? ? NMOS_BAND_NEAR : -NMOS_BAND_NEAR
        far  = rail.zero? ? NMOS_BAND_FAR  : -NMOS_BAND_FAR
        [snap(rail + near), snap(rail + far)].sort
      end
    end

    def implant_clear?(left, right, width)
      left >= snap(IMPLANT_INSIDE) && right <= snap(width - IMPLANT_INSIDE)
    end

    def rail_band_clear?(layer, bottom, top)
      return false if BARRED_LAYERS.include?(layer)
      clear = if RAIL_BAND_LAYERS.include?(layer)
                RAIL_BAND_CLEAR
              elsif WIDE_BAND_LAYERS.include?(layer)
                WIDE_BAND_CLEAR
              else
                raise ArgumentError, "#{layer} has no rail band"
              end
      rail_y.all? do |rail|
        top <= snap(rail - clear) || bottom >= snap(rail + clear)
      end
    end

    def width_for_sites(count)
      unless count.is_a?(Integer) && count > 0
        raise ArgumentError, "site count #{count.inspect} is not a positive whole number"
      end
      snap(count * SITE_WIDTH)
    end

    # Compare in nanometres, since 0.48 has no exact binary form
    def check_width(width)
      width_nm = (width * 1000).round
      site_nm  = (SITE_WIDTH * 1000).round
      off_grid = (width * 1000 - width_nm).abs > 1e-6
      if off_grid || width_nm <= 0 || width_nm % site_nm != 0
        raise ArgumentError, "cell width #{width} um is not a whole number of #{SITE_WIDTH} um sites"
      end
      width_nm / site_nm
    end

    # --- drawing ------------------------------------------------------------

    # Spans of [left, right] that keep their Activ once the gaps are cut out
    def tap_spans(width, gaps)
      spans = [[0.0, width]]
      gaps.sort.each do |left, right|
        unless left < right && left > 0 && right < width
          raise ArgumentError, "tap gap #{left} to #{right} um is not inside the cell"
        end
        spans = spans.flat_map do |from, to|
          next [[from, to]] if right <= from || left >= to
          [[from, left], [right, to]].select { |a, b| b > a }
        end
      end
      spans = spans.map { |from, to| [snap(from), snap(to)] }
      narrow = spans.find { |from, to| to - from < Perivolt::Kit.rule("Act_a") - 1e-9 }
      raise ArgumentError, "tap gaps leave Activ #{narrow[0]} to #{narrow[1]} um, under Act.a" if narrow
      spans
    end

    # Draw the parts that every row cell shares: rails, well, taps, VBN and
    # the outline. The cell draws its own devices and signal pins. Each of
    # vdd_gaps is an x span where the VDD tap leaves out its Activ and
    # contacts, so that poly or a resistor can pass under the rail.
    def draw(layout, cell, sites, vdd_gaps: [])
      width = width_for_sites(sites)
      layer = ->(key) { Perivolt::Kit.layer(layout, key) }
      kit = Perivolt::Kit

      # rails and their pins
      half = RAIL_WIDTH / 2.0
      rails = VSS_RAIL_Y.map { |y| ["VSS", y] } + [["VDD", VDD_RAIL_Y]]
      rails.each do |net, y|
        area = RBA::DBox.new(0, y - half, width, y + half)
        cell.shapes(layer.(:metal1)).insert(area)
        cell.shapes(layer.(:metal1_pin)).insert(area)
        kit.label(cell, layer.(:metal1_text), net, snap(width / 2.0), y)
      end

      # NWell band
      kit.box(cell, layer.(:nwell), -NWELL_OVERHANG, NWELL_BOTTOM, snap(width + NWELL_OVERHANG), NWELL_TOP)

      # taps: substrate under VSS, well under VDD
      contacts = (0...sites).map { |site| snap(TAP_CONTACT_X + site * SITE_WIDTH + kit::CONT_SIZE / 2.0) }
      enclose  = kit::CONT_SIZE / 2.0 + kit.rule("Cnt_c")
      rail_y.each do |y|
        spans = y == VDD_RAIL_Y ? tap_spans(width, vdd_gaps) : [[0.0, width]]
        spans.each do |left, right|
          kit.box(cell, layer.(:activ), left, snap(y - TAP_ACTIV_HALF), right, snap(y + TAP_ACTIV_HALF))
          inside = contacts.select { |x| x - enclose >= left - 1e-9 && x + enclose <= right + 1e-9 }

          # Refuse a piece of tap with no contact, which fails NBL.e
          raise ArgumentError, "tap gaps leave Activ #{left} to #{right} um with no contact" if inside.empty?
          inside.each { |x| kit.square(cell, layer.(:cont), x, y, kit::CONT_SIZE) }
        end
      end
      VSS_RAIL_Y.each do |y|
        kit.box(cell, layer.(:psd), -TAP_IMPLANT_PAST, snap(y - TAP_IMPLANT_HALF),
                snap(width + TAP_IMPLANT_PAST), snap(y + TAP_IMPLANT_HALF))
      end

      # VBN rail, a pin at both sides
      vbn = RBA::DBox.new(0, snap(VBN_Y - VBN_WIDTH / 2.0), width, snap(VBN_Y + VBN_WIDTH / 2.0))
      cell.shapes(layer.(:metal3)).insert(vbn)
      cell.shapes(layer.(:metal3_pin)).insert(vbn)
      kit.label(cell, layer.(:metal3_text), "VBN", snap(width / 2.0), VBN_Y)

      # outline
      kit.box(cell, layer.(:boundary), 0, 0, width, CELL_HEIGHT)
      width
    end

  end
end
