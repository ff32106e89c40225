# encoding: utf-8
# ---------------------------------------------------------------------------
# kit.rb: SG13G2 layers, rules and PCell placement
# ---------------------------------------------------------------------------

require "json"

module Perivolt
  module Kit

    # --- layers (GDS layer, datatype) ---------------------------------------

    LAYERS = {
      activ:       [1, 0],
      gatpoly:     [5, 0],
      nwell:       [31, 0],
      psd:         [14, 0],
      cont:        [6, 0],
      metal1:      [8, 0],
      metal1_pin:  [8, 2],
      metal1_text: [8, 25],
      via1:        [19, 0],
      metal2:      [10, 0],
      metal2_pin:  [10, 2],
      metal2_text: [10, 25],
      via2:        [29, 0],
      metal3:      [30, 0],
      metal3_pin:  [30, 2],
      metal3_text: [30, 25],
      via3:        [49, 0],
      metal4:      [50, 0],
      metal4_pin:  [50, 2],
      metal4_text: [50, 25],
      boundary:    [189, 4],
    }

    # --- rule table ---------------------------------------------------------

    RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

    # Read the table that the kit's own decks read, so that every rule
    # value comes from the kit
    def self.rules
      @rules ||= begin
        root = ENV.fetch("PDK_ROOT", "")
        raise "PDK_ROOT is not set, so the kit's rule table can't be found" if root.empty?
        path = File.join(root, RULE_TABLE)
        raise "#{path}: no such file, the kit's rule table is missing" unless File.file?(path)
        begin
          table = JSON.parse(File.read(path))
        rescue JSON::ParserError => error
          raise "#{path}: unreadable rule table (#{error.message.lines.first.strip})"
        end
        raise "#{path}: no drc_rules table" unless table.is_a?(Hash) && table["drc_rules"].is_a?(Hash)
        table["drc_rules"]
      end
    end

    # Name a rule as the kit's decks do, V1_a for V1.a and Vn_a for V2.a
    def self.rule(name)
      value = rules.fetch(name) { raise ArgumentError, "#{name} is not in the kit's rule table" }
      raise ArgumentError, "rule #{name} is #{value.inspect}, not a number" unless value.is_a?(Numeric)
      value.to_f
    end

    # --- rules used by the generators (um) ----------------------------------

    GRID              = rule("grid")
    PSD_ENCLOSE       = rule("pSD_c1")
    CONT_SIZE         = rule("Cnt_a")
    VIA1_SIZE         = rule("V1_a")
    VIA2_SIZE         = rule("Vn_a")

    # Keep N+ Activ from p+ Activ by Act.b and from its pSD by pSD.d
    ACTIV_SPACE       = [rule("Act_b"), (rule("pSD_d") + PSD_ENCLOSE).round(3)].max

    # Take the endcap of Metal1 and Metal2 over their vias. The table has no
    # M2.c1 or M3.c1, and the kit's maximal deck checks both at this value.
    VIA_ENDCAP        = [rule("V1_c1"), rule("Vn_c1")].max

    # --- library ------------------------------------------------------------

    def self.library
      lib = RBA::Library.library_by_name("SG13_dev", "sg13g2")
      raise "SG13_dev library not found; set KLAYOUT_PATH to the kit's klayout folder" unless lib
      lib
    end

    def self.utf8(value)
      value.is_a?(String) ? value.dup.force_encoding("UTF-8") : value
    end

    def self.new_layout
      layout = RBA::Layout.new
      layout.dbu = 0.001
      layout.technology_name = "sg13g2"
      layout
    end

    def self.layer(layout, name)
      number, datatype = LAYERS.fetch(name)
      layout.layer(number, datatype)
    end

    def self.snap(value)
      (value / GRID).round * GRID
    end

    def self.eng(value_um)
      format("%.4gu", value_um)
    end

    # --- dantenna -----------------------------------------------------------

    # Pass the parameters as a list in the order of the Python declaration,
    # because the PCell declaration shows no parameters to Ruby.
    def self.dantenna(layout, width, length)
      area      = format("%.6gp", width * length)
      perimeter = format("%.6gu", 2.0 * (width + length))
      params = ["8", "Selected", "dantenna", "a", eng(width), eng(length), area, perimeter,
                "t", "sub!", false, "", "", "1", "", " ", "", "No"].map { |v| utf8(v) }
      lib = library
      layout.add_pcell_variant(lib, lib.layout.pcell_id("dantenna"), params)
    end

    # --- rppd ---------------------------------------------------------------

    # Draw one straight body along y with no bends and one segment. The PCell
    # recomputes R, so only w and l shape the layout.
    def self.rppd(layout, width, length)
      params = ["8", "Selected", "l", "No", "res_rppd", "1k", eng(width), eng(length), "0", "0.18u",
                "1m", "sub!", "0.5u", "0.5u", "0.18u", "260.0", "0.0", "35e-6", "170e-6", "0.4e-6",
                "No", "1", "0.0", "1", "None", "2u"].map { |v| utf8(v) }
      lib = library
      layout.add_pcell_variant(lib, lib.layout.pcell_id("rppd"), params)
    end

    # --- mos ----------------------------------------------------------------

    # Give w as the total width of all fingers, as the schematic does
    def self.mos(layout, name, width, length, fingers)
      params = ["8", "Selected", "sg13_lv_#{name}", eng(width), eng(width / fingers), eng(length),
                "0.15u", "0.13u", fingers.to_s, "1", ""].map { |v| utf8(v) }
      lib = library
      layout.add_pcell_variant(lib, lib.layout.pcell_id(name), params)
    end

    def self.nmos(layout, width, length, fingers)
      mos(layout, "nmos", width, length, fingers)
    end

    def self.pmos(layout, width, length, fingers)
      mos(layout, "pmos", width, length, fingers)
    end

    # --- rsil ---------------------------------------------------------------

    # Draw one straight body along y, as rppd above
    def self.rsil(layout, width, length)
      params = ["8", "Selected", "l", "res_rsil", "24.9", eng(width), eng(length), "0.18u", "1.0m",
                "sub!", "0.5u", "0.5u", "0.18u", "7.0", "0.0", "4.5e-6", "3100e-6", "0.30e-6",
                "1", "0.0", "1", "None", "2u"].map { |v| utf8(v) }
      lib = library
      layout.add_pcell_variant(lib, lib.layout.pcell_id("rsil"), params)
    end

    # --- shapes -------------------------------------------------------------

    def self.box(cell, layer, x1, y1, x2, y2)
      cell.shapes(layer).insert(RBA::DBox.new(x1, y1, x2, y2))
    end

    def self.square(cell, layer, x, y, size)
      half = size / 2.0
      box(cell, layer, x - half, y - half, x + half, y + half)
    end

    def self.label(cell, layer, text, x, y)
      cell.shapes(layer).insert(RBA::DText.new(text, RBA::DTrans.new(x, y)))
    end

    # Centres of cuts along a run, evenly spread, none closer than pitch
    def self.cut_centres(start, stop, pitch)
      length = stop - start
      count = (length / pitch).floor + 1
      return [snap((start + stop) / 2.0)] if count <= 1
      step = ((length / (count - 1)) / GRID).floor * GRID
      first = snap(start)
      (0...count).map { |i| first + i * step }
    end

  end
end
