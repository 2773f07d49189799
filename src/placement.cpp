#include "placement.hpp"

#include <algorithm>
#include <map>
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

bool place_z3(const Netlist& netlist, const RuleTable& rules, const Template& tmpl, const CellSpec& spec,
              const std::vector<Placement>& excluded, Placement& result) {
    RowDevices rows = split_rows(netlist);
    const int columns = rows.columns;
    const Pitches& pitches = rules.pitches;

    z3::context ctx;
    z3::optimize opt(ctx);
    z3::params params(ctx);
    params.set("rlimit", static_cast<unsigned>(spec.limits.placement_rlimit));
    params.set("random_seed", spec.limits.seed);
    opt.set(params);

    std::map<int, z3::expr> start, flip;
    for (size_t d = 0; d < netlist.devices.size(); ++d) {
        start.emplace(d, ctx.int_const(("start_" + netlist.devices[d].name).c_str()));
        flip.emplace(d, ctx.bool_const(("flip_" + netlist.devices[d].name).c_str()));
        opt.add(start.at(d) >= 0 && start.at(d) + netlist.devices[d].fingers <= columns);
    }

    // pitch of each row at every column boundary 1..columns-1
    std::vector<z3::expr> column_pitch;
    for (int b = 1; b < columns; ++b) column_pitch.push_back(ctx.int_const(("pitch_" + std::to_string(b)).c_str()));

    for (const auto* row : {&rows.n, &rows.p}) {
        // no two devices overlap
        for (size_t i = 0; i < row->size(); ++i)
            for (size_t j = i + 1; j < row->size(); ++j) {
                int a = (*row)[i], b = (*row)[j];
                opt.add(start.at(a) + netlist.devices[a].fingers <= start.at(b) ||
                        start.at(b) + netlist.devices[b].fingers <= start.at(a));
            }

        for (int b = 1; b < columns; ++b) {
            z3::expr pitch = column_pitch[b - 1];
            z3::expr_vector cases(ctx);
            // inside a device: a contacted diffusion between its fingers
            for (int d : *row) {
                int k = netlist.devices[d].fingers;
                if (k > 1) {
                    z3::expr inside = start.at(d) < b && b < start.at(d) + k;
                    opt.add(z3::implies(inside, pitch >= static_cast<int>(pitches.contacted)));
                }
            }
            // between two devices, for each pair of flips
            for (int left : *row)
                for (int right : *row) {
                    if (left == right) continue;
                    const Device& l = netlist.devices[left];
                    const Device& r = netlist.devices[right];
                    z3::expr meet = start.at(left) + l.fingers == b && start.at(right) == b;
                    for (int fl = 0; fl < 2; ++fl)
                        for (int fr = 0; fr < 2; ++fr) {
                            const std::string& left_net = boundary_net(l, fl ? 0 : l.fingers);
                            const std::string& right_net = boundary_net(r, fr ? r.fingers : 0);
                            Junction junction = Junction::Break;
                            if (left_net == right_net)
                                junction = shared_needs_contact(netlist, left_net) ? Junction::SharedContacted
                                                                                    : Junction::Shared;
                            z3::expr flips = (fl ? flip.at(left) : !flip.at(left)) &&
                                             (fr ? flip.at(right) : !flip.at(right));
                            opt.add(z3::implies(meet && flips,
                                                pitch >= static_cast<int>(junction_pitch(junction, pitches))));
                        }
                }
            opt.add(pitch >= static_cast<int>(pitches.uncontacted));
        }
    }

    // width in sites
    z3::expr width = ctx.int_val(static_cast<int>(2 * (tmpl.edge_margin + pitches.diffusion_end)));
    for (const auto& pitch : column_pitch) width = width + pitch;
    z3::expr sites = ctx.int_const("sites");
    opt.add(sites * static_cast<int>(rules.site_width) >= width);

    // net spans in half columns
    std::map<std::string, std::vector<z3::expr>> terminals;
    for (size_t d = 0; d < netlist.devices.size(); ++d) {
        const Device& device = netlist.devices[d];
        int k = device.fingers;
        z3::expr s = start.at(d);
        if (!Netlist::is_supply(device.gate)) {
            terminals[device.gate].push_back(2 * s + 1);
            terminals[device.gate].push_back(2 * (s + k - 1) + 1);
        }
        for (int i = 0; i <= k; ++i) {
            const std::string& net = boundary_net(device, i);
            if (Netlist::is_supply(net)) continue;
            terminals[net].push_back(z3::ite(flip.at(d), 2 * (s + k - i), 2 * (s + i)));
        }
    }
    z3::expr span_sum = ctx.int_val(0);
    for (auto& [net, positions] : terminals) {
        z3::expr low = ctx.int_const(("low_" + net).c_str());
        z3::expr high = ctx.int_const(("high_" + net).c_str());
        for (const auto& position : positions) opt.add(low <= position && position <= high);
        span_sum = span_sum + (high - low);
    }

    // placements tried before
    for (const auto& earlier : excluded) {
        z3::expr_vector same(ctx);
        for (const auto* placed : {&earlier.n_devices, &earlier.p_devices})
            for (const auto& item : *placed) {
                same.push_back(start.at(item.device) == item.start);
                same.push_back(item.flipped ? flip.at(item.device) : !flip.at(item.device));
            }
        opt.add(!z3::mk_and(same));
    }

    opt.minimize(sites);
    opt.minimize(span_sum);
    z3::check_result outcome;
    try {
        outcome = opt.check();
    } catch (const z3::exception& error) {
        throw SolverError(std::string("z3 stopped: ") + error.msg());
    }
    auto statistics = opt.statistics();
    std::uint64_t used = 0;
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            used = statistics.is_uint(i) ? statistics.uint_value(i) : static_cast<std::uint64_t>(statistics.double_value(i));
    if (outcome == z3::unsat) return false;
    if (outcome == z3::unknown)
        throw SolverError("placement: z3 returned unknown (" + std::string(Z3_optimize_get_reason_unknown(ctx, opt)) + ") within placement_rlimit " +
                          std::to_string(spec.limits.placement_rlimit));

    z3::model model = opt.get_model();
    Placement placement;
    for (int d : rows.n)
        placement.n_devices.push_back({d, model.eval(start.at(d), true).get_numeral_int(),
                                       model.eval(flip.at(d), true).is_true()});
    for (int d : rows.p)
        placement.p_devices.push_back({d, model.eval(start.at(d), true).get_numeral_int(),
                                       model.eval(flip.at(d), true).is_true()});
    complete_placement(placement, netlist, rules, tmpl);
    placement.rlimit_used = used;
    result = placement;
    return true;
}

}  // namespace ixsel
