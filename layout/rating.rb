# encoding: utf-8
# ---------------------------------------------------------------------------
# rating.rb: kit current densities and conductor ratings
# ---------------------------------------------------------------------------

module Perivolt
  module Rating

    class RatingError < StandardError; end

    TECH_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

    NUMBER = /\A(\d+\.?\d*|\.\d+)\z/

    # Pass a width or cut count that meets its current exactly, whichever
    # way the floating-point product rounds
    SLACK = 1e-9

    # --- kit densities ------------------------------------------------------

    # DCCURRENTDENSITY AVERAGE of each LAYER block, in mA/um on a routing
    # layer and mA a cut on a cut layer. Any other form of the statement
    # is refused, because a table or a second value would be misread.
    class Densities

      def self.read(path)
        raise RatingError, "#{path}: no such LEF file" unless File.file?(path)
        text = File.read(path, encoding: "UTF-8")
        raise RatingError, "#{path}: not UTF-8 text" unless text.valid_encoding?
        values = {}
        layers = []
        layer = nil
        text.each_line.with_index(1) do |line, number|
          words = line.sub(/#.*/, "").split
          next if words.empty?
          where = "#{path}:#{number}"
          if layer.nil?
            if words[0] == "LAYER" && words.size == 2
              layer = words[1]
              raise RatingError, "#{where}: layer #{layer} defined twice" if layers.include?(layer)
              layers << layer
            elsif words.include?("DCCURRENTDENSITY")
              raise RatingError, "#{where}: current density outside a LAYER block"
            end
            next
          end
          if words == ["END", layer]
            layer = nil
          elsif words.include?("DCCURRENTDENSITY")
            raise RatingError, "#{where}: #{layer} has a second current density" if values.key?(layer)
            values[layer] = density(words, where, layer)
          elsif words[0] == "LAYER" && words.size == 2
            raise RatingError, "#{where}: LAYER #{words[1]} inside #{layer}, which has no END"
          end
        end
        raise RatingError, "#{path}: LAYER #{layer} has no END" if layer
        new(path, layers, values)
      end

      def self.density(words, where, layer)
        kind, value, stop = words[1..]
        unless words.size == 4 && words[0] == "DCCURRENTDENSITY" && kind == "AVERAGE" &&
               stop == ";" && NUMBER.match?(value.to_s)
          raise RatingError, "#{where}: unreadable current density of #{layer}: #{words.join(' ')}"
        end
        found = Float(value)
        raise RatingError, "#{where}: current density of #{layer} is #{value}, not above zero" unless found > 0
        found
      end

      def initialize(path, layers, values)
        @path = path
        @layers = layers
        @values = values
      end

      def density(layer)
        raise RatingError, "#{@path}: no LAYER #{layer}" unless @layers.include?(layer)
        @values.fetch(layer) { raise RatingError, "#{@path}: LAYER #{layer} has no current density" }
      end

    end

    def self.lef_path
      root = ENV.fetch("PDK_ROOT", "")
      raise RatingError, "PDK_ROOT is not set, so the kit's tech LEF can't be found" if root.empty?
      File.join(root, TECH_LEF)
    end

    def self.kit
      @kit ||= Densities.read(lef_path)
    end

    # --- conductors ---------------------------------------------------------

    # A wire carries its current across its width, and a cut array shares
    # it evenly between its cuts
    Wire = Struct.new(:name, :layer, :width, :current) do
      def capacity(densities)
        width * densities.density(layer)
      end

      def size
        format("%.2f um", width)
      end
    end

    Cuts = Struct.new(:name, :layer, :count, :current) do
      def capacity(densities)
        count * densities.density(layer)
      end

      def size
        "#{count} cuts"
      end
    end

    # Two metals of one bus. The upper one counts only where the ties along
    # the stretch can carry its share, and the lower one, on which the
    # current arrives, carries it all otherwise.
    Stack = Struct.new(:name, :lower, :lower_width, :upper, :upper_width, :tie, :ties, :current) do
      def layer
        "#{lower} and #{upper}"
      end

      def share
        current * upper_width / (lower_width + upper_width)
      end

      def tied?(densities)
        ties * densities.density(tie) >= share - SLACK
      end

      def capacity(densities)
        alone = lower_width * densities.density(lower)
        tied?(densities) ? alone + upper_width * densities.density(upper) : alone
      end

      def size
        format("%.2f + %.2f um, %d %s cuts", lower_width, upper_width, ties, tie)
      end
    end

    # --- check --------------------------------------------------------------

    def self.check(conductors, densities = kit)
      short = conductors.reject { |item| item.capacity(densities) >= item.current - SLACK }
      return conductors if short.empty?
      listed = short.map do |item|
        format("%s on %s, %s for %.3f mA (%.3f mA rated)", item.name, item.layer, item.size,
               item.current, item.capacity(densities))
      end
      raise RatingError, "under the kit's current rating: #{listed.join('; ')}"
    end

  end
end
