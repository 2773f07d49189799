#include "placement.hpp"

#include <algorithm>
#include <map>
#include <memory>
#include <optional>
#include <set>

#include <z3++.h>

namespace ixsel {

namespace {

int finger_total(const Netlist& netlist, const std::vector<int>& devices) {
    int total = 0;
    for (int d : devices) total += netlist.devices[d].fingers;
    return total;
}

// net on boundary I (0..k) of an unflipped device: the source on even boundaries
const std::string& boundary_net(const Device& device, int i) { return i % 2 == 0 ? device.source : device.drain; }

Coord junction_pitch(Junction junction, const Pitches& pitches) {
    switch (junction) {
    case Junction::Shared: return pitches.uncontacted;
    case Junction::SharedContacted: return pitches.contacted;
    case Junction::Break: return pitches.diffusion_break;
    }
    return pitches.diffusion_break;
}

void fill_row(const Netlist& netlist, const std::vector<PlacedDevice>& placed, int columns, std::vector<Finger>& fingers,
              std::vector<bool>& internal) {
    fingers.assign(columns, Finger{});
    internal.assign(std::max(columns - 1, 0), false);
    for (const auto& item : placed) {
        const Device& device = netlist.devices[item.device];
        int k = device.fingers;
        for (int i = 0; i < k; ++i) {
            int column = item.start + i;
            if (column < 0 || column >= columns || fingers[column].device >= 0)
                throw SolverError(netlist.cell + ": placement puts two fingers in column " + std::to_string(column));
            // boundaries of the unflipped device that lie left and right of this column
            int left = item.flipped ? k - i : i;
            int right = item.flipped ? k - i - 1 : i + 1;
            fingers[column] = {item.device, device.gate, boundary_net(device, left), boundary_net(device, right)};
            if (i + 1 < k) internal[column] = true;
        }
    }
}

}  // namespace

RowDevices split_rows(const Netlist& netlist) {
    RowDevices rows;
    for (size_t d = 0; d < netlist.devices.size(); ++d)
        (netlist.devices[d].type == MosType::N ? rows.n : rows.p).push_back(static_cast<int>(d));
    int n_fingers = finger_total(netlist, rows.n), p_fingers = finger_total(netlist, rows.p);
    if (n_fingers != p_fingers)
        throw InputError(netlist.cell + ": the N row has " + std::to_string(n_fingers) + " fingers and the P row " +
                         std::to_string(p_fingers) + "; placement needs equal counts");
    rows.columns = n_fingers;
    return rows;
}

bool shared_needs_contact(const Netlist& netlist, const std::string& net) {
    if (netlist.is_port(net) || Netlist::is_supply(net)) return true;
    int boundaries = 0;
    for (const auto& device : netlist.devices) {
        if (device.gate == net) return true;
        for (int i = 0; i <= device.fingers; ++i)
            if (boundary_net(device, i) == net) ++boundaries;
    }
    return boundaries != 2;
}

namespace {

// a chain of devices in its own orientation
struct Chain {
    std::vector<UnitMember> members;
    MosType type = MosType::N;
    std::string left, right;
    std::vector<std::string> gates;   // gate of each finger, left to right
    bool used = false;
};

Chain reversed(const Chain& chain, const Netlist& netlist) {
    Chain r = chain;
    r.members.clear();
    int total = 0;
    for (const auto& m : chain.members) total += netlist.devices[m.device].fingers;
    for (auto it = chain.members.rbegin(); it != chain.members.rend(); ++it) {
        int fingers = netlist.devices[it->device].fingers;
        r.members.push_back({it->device, !it->flipped, total - it->offset - fingers});
    }
    std::swap(r.left, r.right);
    std::reverse(r.gates.begin(), r.gates.end());
    return r;
}

Chain joined(const Chain& a, const Chain& b, const Netlist& netlist) {
    Chain j = a;
    int shift = 0;
    for (const auto& m : a.members) shift += netlist.devices[m.device].fingers;
    for (auto m : b.members) {
        m.offset += shift;
        j.members.push_back(m);
    }
    j.right = b.right;
    j.gates.insert(j.gates.end(), b.gates.begin(), b.gates.end());
    return j;
}

}  // namespace

std::vector<Unit> placement_units(const Netlist& netlist) {
    std::vector<Chain> chains;
    for (size_t d = 0; d < netlist.devices.size(); ++d) {
        const Device& device = netlist.devices[d];
        Chain chain;
        chain.members = {{static_cast<int>(d), false, 0}};
        chain.type = device.type;
        chain.left = boundary_net(device, 0);
        chain.right = boundary_net(device, device.fingers);
        chain.gates.assign(device.fingers, device.gate);
        chains.push_back(chain);
    }

    // legs: join chains at their inner nodes
    bool merged = true;
    while (merged) {
        merged = false;
        for (size_t a = 0; a < chains.size() && !merged; ++a)
            for (size_t b = a + 1; b < chains.size() && !merged; ++b) {
                if (chains[a].used || chains[b].used || chains[a].type != chains[b].type) continue;
                for (int fa = 0; fa < 2 && !merged; ++fa)
                    for (int fb = 0; fb < 2 && !merged; ++fb) {
                        Chain left = fa ? reversed(chains[a], netlist) : chains[a];
                        Chain right = fb ? reversed(chains[b], netlist) : chains[b];
                        if (left.right != right.left || shared_needs_contact(netlist, left.right)) continue;
                        chains[a] = joined(left, right, netlist);
                        chains[b].used = true;
                        merged = true;
                    }
            }
    }

    // mirrored pairs: two legs of the same gates that meet on a shared net other than a supply
    std::vector<Chain> legs;
    for (const auto& chain : chains)
        if (!chain.used) legs.push_back(chain);
    for (size_t a = 0; a < legs.size(); ++a)
        for (size_t b = a + 1; b < legs.size(); ++b) {
            if (legs[a].used || legs[b].used || legs[a].members.size() < 2 || legs[b].members.size() < 2 ||
                legs[a].type != legs[b].type)
                continue;
            for (int fa = 0; fa < 2; ++fa)
                for (int fb = 0; fb < 2; ++fb) {
                    if (legs[b].used) continue;
                    Chain left = fa ? reversed(legs[a], netlist) : legs[a];
                    Chain right = fb ? reversed(legs[b], netlist) : legs[b];
                    std::vector<std::string> mirror(right.gates.rbegin(), right.gates.rend());
                    if (left.right != right.left || Netlist::is_supply(left.right) || left.left != right.right ||
                        left.gates != mirror)
                        continue;
                    legs[a] = joined(left, right, netlist);
                    legs[b].used = true;
                }
        }

    std::vector<Unit> units;
    for (const auto& chain : legs) {
        if (chain.used) continue;
        Unit unit;
        unit.type = chain.type;
        unit.members = chain.members;
        unit.left = chain.left;
        unit.right = chain.right;
        for (const auto& m : chain.members) unit.fingers += netlist.devices[m.device].fingers;
        // inner boundaries: inside a device a contact, between devices as the shared net needs
        for (size_t i = 0; i < chain.members.size(); ++i) {
            const auto& m = chain.members[i];
            for (int f = 1; f < netlist.devices[m.device].fingers; ++f) unit.contacted.push_back(true);
            if (i + 1 < chain.members.size()) {
                const Device& device = netlist.devices[m.device];
                const std::string& net = boundary_net(device, m.flipped ? 0 : device.fingers);
                unit.contacted.push_back(shared_needs_contact(netlist, net));
            }
        }
        units.push_back(unit);
    }
    return units;
}

void complete_placement(Placement& pl, const Netlist& netlist, const RuleTable& rules, const Template& tmpl) {
    int columns = static_cast<int>(split_rows(netlist).columns);
    std::vector<bool> n_internal, p_internal;
    fill_row(netlist, pl.n_devices, columns, pl.n, n_internal);
    fill_row(netlist, pl.p_devices, columns, pl.p, p_internal);

    auto junctions = [&](const std::vector<Finger>& row, const std::vector<bool>& internal) {
        std::vector<Junction> result;
        for (int c = 0; c + 1 < columns; ++c) {
            if (internal[c]) result.push_back(Junction::SharedContacted);
            else if (row[c].right != row[c + 1].left) result.push_back(Junction::Break);
            else if (shared_needs_contact(netlist, row[c].right)) result.push_back(Junction::SharedContacted);
            else result.push_back(Junction::Shared);
        }
        return result;
    };
    pl.n_junctions = junctions(pl.n, n_internal);
    pl.p_junctions = junctions(pl.p, p_internal);

    const Pitches& pitches = rules.pitches;
    Coord margin = tmpl.edge_margin + pitches.diffusion_end;
    pl.spacers.resize(std::max(columns - 1, 0), 0);
    pl.x.assign(columns, 0);
    pl.x[0] = margin;
    for (int c = 0; c + 1 < columns; ++c)
        pl.x[c + 1] = pl.x[c] + std::max(junction_pitch(pl.n_junctions[c], pitches),
                                         junction_pitch(pl.p_junctions[c], pitches)) +
                      pl.spacers[c] * rules.site_width;
    Coord used = pl.x.back() + margin;
    pl.sites = static_cast<int>((used + rules.site_width - 1) / rules.site_width);
    pl.width = pl.sites * rules.site_width;

    // centre the columns in the outline, on the 5 nm grid
    Coord shift = (pl.width - used) / 2 / 5 * 5;
    for (auto& x : pl.x) x += shift;

    // second objective: the sum of net spans in half columns
    std::map<std::string, std::pair<int, int>> spans;
    auto note = [&](const std::string& net, int position) {
        if (Netlist::is_supply(net)) return;
        auto it = spans.find(net);
        if (it == spans.end()) spans[net] = {position, position};
        else it->second = {std::min(it->second.first, position), std::max(it->second.second, position)};
    };
    for (const auto* row : {&pl.n, &pl.p})
        for (int c = 0; c < columns; ++c) {
            note((*row)[c].gate, 2 * c + 1);
            note((*row)[c].left, 2 * c);
            note((*row)[c].right, 2 * c + 2);
        }
    pl.span = 0;
    for (const auto& [net, range] : spans) pl.span += range.second - range.first;
}

namespace {

// the order of placements: the least sum of net spans first, then the device starts and flips
std::vector<int> placement_key(const Placement& placement) {
    std::vector<int> key{static_cast<int>(placement.span)};
    for (const auto* placed : {&placement.n_devices, &placement.p_devices})
        for (const auto& item : *placed) {
            key.push_back(item.start);
            key.push_back(item.flipped ? 1 : 0);
        }
    return key;
}

// The Boolean placement model of one width: where each unit starts, whether it is flipped, and what junction
// every column boundary gets in each row. The model grows with the units, not with the fingers inside them.
class PlacementModel {
public:
    PlacementModel(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec)
        : netlist_(netlist), rules_(rules), tmpl_(tmpl), spec_(spec), rows_(split_rows(netlist)),
          units_(placement_units(netlist)), solver_(ctx_) {
        const Pitches& p = rules.pitches;
        if (!(p.uncontacted <= p.contacted && p.contacted <= p.diffusion_break))
            throw InputError("the pitches of the rule table are not in the order shared, contacted, break");
        z3::params params(ctx_);
        params.set("rlimit", static_cast<unsigned>(spec.limits.placement_rlimit));
        params.set("random_seed", spec.limits.seed);
        solver_.set(params);
        build();
    }

    const Pitches& pitches() const { return rules_.pitches; }

    // the width of a placement whose junctions all have PITCH, in sites
    int sites_with(Coord pitch) const {
        Coord used = 2 * margin() + (rows_.columns - 1) * pitch;
        return static_cast<int>((used + rules_.site_width - 1) / rules_.site_width);
    }

    // Every distinct placement at exactly SITES sites, up to COUNT of them, a placement and its mirror image
    // once. Returns false when the count was reached before the last one.
    bool all_at(int sites, int count, std::vector<Placement>& found, std::uint64_t& rlimit_used, std::uint64_t& rlimit_max) {
        solver_.push();
        Coord site = rules_.site_width;
        solver_.add(*width_ > static_cast<int>((sites - 1) * site) && *width_ <= static_cast<int>(sites * site));
        bool complete = false;
        while (true) {
            z3::check_result outcome;
            std::uint64_t before = rlimit_count();
            try {
                outcome = solver_.check();
            } catch (const z3::exception& error) {
                throw SolverError(std::string("placement: z3 stopped: ") + error.msg());
            }
            std::uint64_t used = rlimit_count() - before;
            rlimit_used += used;
            rlimit_max = std::max(rlimit_max, used);
            // z3 looks at its count only now and then, so a call may end a little past the limit
            if (used > spec_.limits.placement_rlimit)
                throw SolverError("placement: z3 used " + std::to_string(used) + ", past placement_rlimit " +
                                  std::to_string(spec_.limits.placement_rlimit));
            if (outcome == z3::unknown)
                throw SolverError("placement: z3 returned unknown (" + solver_.reason_unknown() + ") within placement_rlimit " +
                                  std::to_string(spec_.limits.placement_rlimit));
            if (outcome == z3::unsat) {
                complete = true;
                break;
            }
            if (static_cast<int>(found.size()) >= count) break;
            Placement placement = canonical(read(solver_.get_model()));
            if (placement.sites != sites)
                throw SolverError("placement: the model's width disagrees with the drawn width of " + std::to_string(placement.sites) + " sites");
            found.push_back(placement);
            for (bool mirror : {false, true}) solver_.add(!same_as(placement, mirror));
        }
        solver_.pop();
        return complete;
    }

private:
    const Netlist& netlist_;
    const RuleTable& rules_;
    const Template& tmpl_;
    const CellSpec& spec_;
    RowDevices rows_;
    std::vector<Unit> units_;
    z3::context ctx_;
    z3::solver solver_;
    std::map<int, std::vector<z3::expr>> starts_;  // by unit: one Boolean for each first column
    std::map<int, z3::expr> flip_;
    std::optional<z3::expr> width_;

    Coord margin() const { return tmpl_.edge_margin + rules_.pitches.diffusion_end; }

    std::uint64_t rlimit_count() {
        auto statistics = solver_.statistics();
        for (unsigned i = 0; i < statistics.size(); ++i)
            if (statistics.key(i) == "rlimit count")
                return statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<std::uint64_t>(statistics.double_value(i));
        return 0;
    }

    // the net at the left or right end of a unit, as placed
    static const std::string& end_net(const Unit& unit, bool right, bool flipped) {
        return (right != flipped) ? unit.right : unit.left;
    }

    void build() {
        const int columns = rows_.columns;
        const Pitches& pitches = rules_.pitches;
        std::vector<int> row_units[2];
        for (size_t u = 0; u < units_.size(); ++u) {
            const Unit& unit = units_[u];
            std::string name = "u" + std::to_string(u) + "_" + netlist_.devices[unit.members.front().device].name;
            z3::expr_vector choices(ctx_);
            for (int s = 0; s + unit.fingers <= columns; ++s) {
                starts_[u].push_back(ctx_.bool_const(("start_" + name + "_" + std::to_string(s)).c_str()));
                choices.push_back(starts_[u].back());
            }
            solver_.add(z3::atleast(choices, 1) && z3::atmost(choices, 1));
            flip_.emplace(u, ctx_.bool_const(("flip_" + name).c_str()));
            row_units[unit.type == MosType::N ? 0 : 1].push_back(static_cast<int>(u));
        }

        // every column of a row holds exactly one finger
        for (const auto& row : row_units)
            for (int c = 0; c < columns; ++c) {
                z3::expr_vector holds(ctx_);
                for (int u : row)
                    for (int s = 0; s < static_cast<int>(starts_[u].size()); ++s)
                        if (s <= c && c < s + units_[u].fingers) holds.push_back(starts_[u][s]);
                solver_.add(z3::atleast(holds, 1) && z3::atmost(holds, 1));
            }

        // the junction at each boundary: a break in either row, or else a contacted diffusion in either row
        z3::expr width = ctx_.int_val(static_cast<int>(2 * margin()));
        for (int b = 1; b < columns; ++b) {
            z3::expr_vector breaks(ctx_), contacted(ctx_);
            for (const auto& row : row_units) {
                for (int u : row) {
                    const Unit& unit = units_[u];
                    int k = unit.fingers;
                    for (int s = 0; s < static_cast<int>(starts_[u].size()); ++s) {
                        if (!(s < b && b < s + k)) continue;
                        int inner = b - s;   // boundary within the unit, 1 .. k-1, in the placed orientation
                        if (unit.contacted[inner - 1]) contacted.push_back(starts_[u][s] && !flip_.at(u));
                        if (unit.contacted[k - inner - 1]) contacted.push_back(starts_[u][s] && flip_.at(u));
                    }
                }
                for (int left : row)
                    for (int right : row) {
                        if (left == right) continue;
                        const Unit& l = units_[left];
                        const Unit& r = units_[right];
                        int left_start = b - l.fingers;
                        if (left_start < 0 || b + r.fingers > columns) continue;
                        z3::expr meet = starts_[left][left_start] && starts_[right][b];
                        for (int fl = 0; fl < 2; ++fl)
                            for (int fr = 0; fr < 2; ++fr) {
                                const std::string& left_net = end_net(l, true, fl);
                                const std::string& right_net = end_net(r, false, fr);
                                z3::expr holds = meet && (fl ? flip_.at(left) : !flip_.at(left)) &&
                                                 (fr ? flip_.at(right) : !flip_.at(right));
                                if (left_net != right_net) breaks.push_back(holds);
                                else if (shared_needs_contact(netlist_, left_net)) contacted.push_back(holds);
                            }
                    }
            }
            z3::expr is_break = breaks.empty() ? ctx_.bool_val(false) : z3::mk_or(breaks);
            z3::expr is_contacted = contacted.empty() ? ctx_.bool_val(false) : z3::mk_or(contacted);
            width = width + z3::ite(is_break, ctx_.int_val(static_cast<int>(pitches.diffusion_break)),
                                    z3::ite(is_contacted, ctx_.int_val(static_cast<int>(pitches.contacted)),
                                            ctx_.int_val(static_cast<int>(pitches.uncontacted))));
        }
        width_ = width;
    }

    Placement read(const z3::model& model) {
        Placement placement;
        for (size_t u = 0; u < units_.size(); ++u) {
            const Unit& unit = units_[u];
            int first = -1;
            for (int s = 0; s < static_cast<int>(starts_[u].size()); ++s)
                if (model.eval(starts_[u][s], true).is_true()) first = s;
            bool flipped = model.eval(flip_.at(u), true).is_true();
            auto& row = unit.type == MosType::N ? placement.n_devices : placement.p_devices;
            for (const auto& member : unit.members) {
                int fingers = netlist_.devices[member.device].fingers;
                int start = flipped ? first + unit.fingers - member.offset - fingers : first + member.offset;
                row.push_back({member.device, start, member.flipped != flipped});
            }
        }
        complete_placement(placement, netlist_, rules_, tmpl_);
        return placement;
    }

    Placement mirrored(const Placement& placement) {
        Placement mirror;
        for (const auto* placed : {&placement.n_devices, &placement.p_devices})
            for (const auto& item : *placed) {
                int start = rows_.columns - item.start - netlist_.devices[item.device].fingers;
                auto& row = netlist_.devices[item.device].type == MosType::N ? mirror.n_devices : mirror.p_devices;
                row.push_back({item.device, start, !item.flipped});
            }
        complete_placement(mirror, netlist_, rules_, tmpl_);
        return mirror;
    }

    // of a placement and its mirror image, the one that comes first in the order, whichever the solver found
    Placement canonical(const Placement& placement) {
        Placement mirror = mirrored(placement);
        return placement_key(mirror) < placement_key(placement) ? mirror : placement;
    }

    z3::expr same_as(const Placement& placement, bool mirror) {
        std::map<int, std::pair<int, bool>> devices;   // device to start and flip
        for (const auto* placed : {&placement.n_devices, &placement.p_devices})
            for (const auto& item : *placed) devices[item.device] = {item.start, item.flipped};
        z3::expr_vector same(ctx_);
        for (size_t u = 0; u < units_.size(); ++u) {
            const Unit& unit = units_[u];
            const UnitMember& first_member = unit.members.front();
            auto [start, device_flipped] = devices.at(first_member.device);
            bool flipped = device_flipped != first_member.flipped;
            int fingers = netlist_.devices[first_member.device].fingers;
            int unit_start = flipped ? start + fingers + first_member.offset - unit.fingers : start - first_member.offset;
            if (mirror) {
                unit_start = rows_.columns - unit_start - unit.fingers;
                flipped = !flipped;
            }
            same.push_back(starts_[u][unit_start]);
            same.push_back(flipped ? flip_.at(u) : !flip_.at(u));
        }
        return z3::mk_and(same);
    }
};

}  // namespace

struct PlacementSearch::Impl {
    PlacementModel model;
    Impl(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec)
        : model(netlist, rules, tmpl, spec) {}
};

PlacementSearch::PlacementSearch(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec)
    : impl_(std::make_unique<Impl>(netlist, rules, tmpl, spec)), spec_(spec) {}

PlacementSearch::~PlacementSearch() = default;

int PlacementSearch::least_sites() const { return impl_->model.sites_with(impl_->model.pitches().uncontacted); }

int PlacementSearch::widest_sites() const { return impl_->model.sites_with(impl_->model.pitches().diffusion_break); }

std::vector<Placement> PlacementSearch::at(int sites) {
    std::vector<Placement> found;
    complete_ = impl_->model.all_at(sites, spec_.limits.placements_listed, found, rlimit_used_, rlimit_max_);
    std::sort(found.begin(), found.end(),
              [](const Placement& a, const Placement& b) { return placement_key(a) < placement_key(b); });
    if (static_cast<int>(found.size()) > spec_.limits.placements) found.resize(spec_.limits.placements);
    return found;
}

}  // namespace ixsel
